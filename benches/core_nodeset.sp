* Starting point of the channel instance XDUT, less the servo's mirror gate
* Newton stalls at the TOhm input nodes when cold, and the self-biased servo
* has a zero-current state, so both are seeded near their operating point.
.nodeset v(xdut.xcore.inp)=0.35 v(xdut.xcore.inn)=0.35 v(out)=0.35
+ v(mid_p)=0.35 v(mid_n)=0.35
+ v(xdut.xbias.vr)=0.5 v(vcm)=0.35
+ v(xdut.ibias)={vdd-1.05} v(xdut.xcore.tail)=1.35
+ v(xdut.xcore.o1)=0.65 v(xdut.xcore.mir)=0.65
