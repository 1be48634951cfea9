Supply currents with a known power-down level for the power-down bench
* I(VDDA) settles to 10 nA and I(VDDB) to 20 nA. A 1 uA draw on VDDA lasts until 14 ms,
* inside the run but before the bench's 5 ms window.
VDDA vdda 0 1.8
VDDB vddb 0 1.8
Ra vdda 0 180meg
Rb vddb 0 90meg
Bextra vdda 0 i = (time < 14e-3) ? 1u : 0
Ven en 0 0
Vvcm vcm 0 0
.subckt bias ground
Rvr vr ground 1meg
.ends bias
.subckt chip ground
Xbias ground bias
.ends chip
Xdut 0 chip
