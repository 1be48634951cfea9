Resistor voltage with a known settling time for the start-up bench
* vr settles as 0.5 (1 - exp(-t / 10 us)), so it stays within 1% of 0.5 V from
* 46.05 us, which is 45.05 us after the end of the 1 us supply ramp.
Vsup vdd 0 pwl(0 0 1u 1.8)
Vref vref 0 0.5
.subckt bias vdd vref
Bvr vr 0 v = 0.5 * (1 - exp(-time / 10u))
Rload vr 0 1meg
.ends bias
Xbias vdd vref bias
