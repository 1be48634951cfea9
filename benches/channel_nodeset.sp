* Starting point of the channel instance XDUT
* The mirror gate is seeded too, because a cold Newton run can settle on the servo's
* zero-current state. Benches that open the servo loop seed their own net instead.
.include benches/core_nodeset.sp
.nodeset v(xdut.servo)={vdd-1.05} v(xdut.settle_gate)={vdd} v(xdut.cancel_gate)=0
