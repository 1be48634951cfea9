Resistor voltage with a known wake time for the wake bench
* EN rises at 1010 us, and vr then settles as 0.5 (1 - exp(-t / 10 us)), so it stays
* within 1% of 0.5 V from 46.05 us after the edge. I(VDDA) is 10 uA before EN falls and
* after the wake, and 10 nA while EN is low.
VDDA vdda 0 1.8
VDDB vddb 0 1.8
Vref vref 0 0.5
Ven en 0 pwl(0 1.8 10u 1.8 11u 0 1010u 0 1011u 1.8)
Bload vdda 0 i = (time < 10u || time > 1010u) ? 10u : 10n
.subckt bias ground
Bvr vr ground v = (time > 1010u) ? 0.5 * (1 - exp(-(time - 1010u) / 10u)) : 0
Rvr vr ground 1meg
.ends bias
.subckt chip ground
Xbias ground bias
.ends chip
Xdut 0 chip
