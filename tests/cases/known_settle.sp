Output with known settle errors for the settle bench
* OUT rests 1 mV above VCM until 4.5 ms, then moves by RISING after a rising electrode
* step and by FALLING after a falling one.
Vsource_p source_p 0 pwl(0 0 3m 0 3.001m 0.3)
Vvcm vcm 0 0.35
Bout out 0 v = 0.351 + ((time > 4.5e-3) ? ((v(source_p) > 0) ? RISING : FALLING) : 0)
Rout out 0 1meg
