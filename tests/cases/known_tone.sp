Differential tone with a known gain for the channel bench
* The output is VCM plus GAIN times the differential input, delayed by PHASE_DEG at 100 Hz.
VINP src_p 0 DC 0.3 SIN(0.3 0.5m 100)
VINN src_n 0 DC 0 SIN(0 -0.5m 100)
Vcm vcm 0 0.35
Eamp x 0 src_p src_n GAIN
Rphase x out {1/(2*3.141592653589793*100*1e-9)*tan(PHASE_DEG*3.141592653589793/180)}
Cphase out y 1n
Vy y 0 0.35
