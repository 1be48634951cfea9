Changes to the reviewed plan
============================

The first transistor-level cut changed the reviewed plan in the places below.
Everything else stands as planned. Each change is covered by the run named
beside it, and every figure quoted here is from the schematic.

Pseudo-resistor
---------------

Each element has two stages in series. A stage is two pfet_01v8 devices of
0.42 um by 1 um in one n-well, between a near node x and a far node y. One
device has its gate on y and conducts when x is above y. The other has its
gate on x and conducts when y is above x, so large signals of either
polarity conduct. The well of each stage is tied to its far node, so the
first stage's well sits on the middle node and the second stage's on the
low-impedance end. Node a (the op-amp input) carries one shared minimum
diffusion and no well.

The pfet model has no n-well-to-substrate junction. Each well therefore
carries the kit's n-well diode (``sky130_fd_pr__model__parasitic__diode_pd2nw``,
whose saturation current equals that of the ps2nw n-well diode and whose area
capacitance is within 0.4% of it) with an assumed drawn area of 12 um2 and a
perimeter of 14 um. The diode's anode needs the substrate, so the element
has a third port:

========== ================================================================
Port       Use
========== ================================================================
a          op-amp input node, high impedance
b          low-impedance end (vcm or fb)
vss        substrate, the anode of both well diodes
========== ================================================================

At 70 C the middle well leaks about 36 fA. The current flows from b through
the second stage only, so the first stage stays at zero bias. Measured
conductance at ff_hot is 0.32 pS per element (``noise`` bench).

Trim verification
-----------------

Step 3 of the trim procedure passes a die when I(VDDA) lies within 4.5% of
10 uA at 27 C and 1.8 V, not 8%. The 4.5% is the 8% window less the plan's
temperature (2.5%) and supply (1.0%) budgets, which the tester cannot see.
The constants and the code equation are defined once, in ``model/trim_pkg.sv``.
The DAC has N0 = 24 and N_in = 16, so mid code 8 gives twice the input
current and one step is 1/32 of it.

Bias generator and DAC
----------------------

The servo amplifier has two stages. A single PMOS-input stage cannot pull
the pass gate up to about 1.0 V at ff_hot, because its output cannot rise
above its source. The second stage sinks current from a PMOS diode in the
bias core, so the pass gate is a low-impedance node. The start-up circuit is
a long pfet stack that feeds the servo tail while the mirrors carry no
current. A mirror unit's copy of the bias current pulls a kill node low
against a weak pull-up once the bias runs, and a static inverter then turns
the stack off, so nothing is injected into the servo loop in operation.

The DAC switches the gates of its binary segments, not their drains, so
every unit drain stays on the cascode source and no switch leakage reaches
the output. The units are 0.42 um by 16 um.

Op-amp load
-----------

The first cut had a four-high NMOS mirror load whose diode sat at 0.95 V
while the output side sat at 0.66 V. The pair's two halves then ran at
different drain voltages, and the difference in their output conductance
limited the op-amp's CMRR to 65 dB at tt and 57 dB at ff_hot (channel 57 dB
and 43 dB). The load is now two 31 um by 20 um devices in series per side,
whose diode voltage matches the second stage's VGS within 50 mV at every
corner. The sizing script chooses it that way.

In the channel the output moved 125 times the op-amp's input error, so the
effective noise gain (Cin + Cf + Cp) / Cf is about 125, which implies about
15 pF on each input node against the 4.2 pF that the sizing script takes
from the chart's Cgg. That figure was derived from the ratio and is wrong:
the ``input_cap`` bench measures 4.25 pF at tt (``doc/design_notes.rst``).

Operating point
---------------

The channel's DC operating point has TOhm nodes and a self-biased servo
with a zero-current state. Every bench seeds the input nodes, the
pseudo-resistor middle nodes, the servo's resistor node, VCM and the
op-amp's inner nodes (``benches/channel_nodeset.sp``), runs with a reltol
of 3e-3 and 5000 iterations, and fails whenever ngspice falls back to a
transient operating point. gmin stays at 1e-18 S.

The noise bench measures each pseudo-resistor's conductance in place: the
current that Cin carries into its node at 1 mHz, divided by the voltage
across the element, whose real part is the element alone.

Drawn core
----------

Drawing the core changes the reviewed plan in the places below.

Probed nets at the core's level. The nets that benches seed or probe are nets
of ``afe_core`` itself, so that the same name reaches them in the schematic,
in the extracted core and in a core drawn with a fault. ``opamp`` gains the
ports ``tail``, ``o1`` and ``mir``, and ``pseudo_res`` has the ports ``a``,
``b`` and ``m`` (its middle node). In ``afe_core`` these are the nets
``tail``, ``o1``, ``mir``, ``mid_p`` and ``mid_n``, and each carries a label
on metal in the layout's top cell with ``inp`` and ``inn``. A bench probes
``xdut.xcore.tail``, never ``xdut.xcore.xamp.tail``.

Well diodes beside the core. ``pseudo_res`` holds no diode and has no
substrate port. The four n-well diodes are a schematic-only cell,
``well_diodes`` (ports ``vss mid_p vcm mid_n fb``), placed in ``afe_channel``
beside the core, and in the loop bench's open channel. The middle nodes
reach it through two new ports of ``afe_core``, ``mid_p`` and ``mid_n``, so
the core's ports are ``vdda vss in_p in_n vcm ibias out fb mid_p mid_n``. The
second-stage wells sit on ``vcm`` and ``fb``, which are ports already. The
diodes carry the drawn well area and perimeter, and they are the same in the
schematic and the extracted runs. LVS compares the core without them.

Capacitor array from one map. ``cells/gen_cap_array.py`` holds the array's
placement map (which unit sits at each grid position). The netlist is
written from that map, and the layout script reads the same map from the
script, so a change of any count reaches both views. The Cf fault edits the
map, and its build rebuilds the netlist and the layout.

Layout files. ``layout/afe_core.tcl`` assembles the core and wires the blocks
with explicit paint. The op-amp, the capacitor array and the pseudo-resistor
are each drawn by one file in ``layout/`` that the top script sources, one
block a file as in ``cells/``. The Miller capacitor is three generator
arrays (two of 8 x 2 units and one of 2 x 1) under the op-amp's transistors.
The generator joins the plates only within a column, so the columns are
joined with explicit metal4 bars. The array's horizontal pitch
is 13.1 um, because the bottom plate spans the unit's whole 11.86 um width
and Magic's capm.11 rule needs 1.34 um from it to the next unit's MIM. The
vertical pitch stays 12.5 um.

Floorplan. The capacitor array is on the left. The op-amp block stands on
its right at about the array's height, with the Miller capacitor at the
bottom, the bias row and M6 above it, the input pair on the block's left
edge at the height of the array's pins so that ``inp`` and ``inn`` stay
short, and the load at the top. The pseudo-resistors sit in the gap between
the array's right edge and the pair. The core is 294.8 um x 165.4 um. ``out`` leaves the op-amp at its bottom edge and never
crosses the array. ``fb`` leaves the array on its right edge, runs to the
inverting pseudo-resistor, and then down the gap and along the bottom edge to
its port beside ``out``, so the join of the two at the channel's level is
short. ``mid_p`` and ``mid_n`` are pins for the simulation's well diodes only
and are left open in use.

Missing nets fail a run. ngspice only warns when a ``.nodeset``, ``.ic`` or
probe names a net that the netlist lacks. ``benches/op_guard.py`` fails a run
whose log shows "on non-existent node" or an unavailable vector with a
hierarchical name, and every bench, the trim bench included, runs that check.

Model and trim screen
---------------------

Building the model changes the reviewed plan in the places below.

Input node equations. Each input node is written as a node equation in the
model, with its capacitances read from the simulated netlist: the units and
parasitics to its own electrode pin, to the other pin, to ``fb`` and ``out``,
and the rest. The pair's gate capacitance is two terms, because the pair
moves its source with a common-mode input and holds it still against a
differential one. The part to ground is read with every input-side net driven
together (the loop open for AC), and the part between the two gates with a
test current in one pair half's drain (the loop closed), as the op-amp's own
noise is. The noise gain uses both, so it counts the capacitance that the
pair's noise really sees.

Op-amp open loop. A0, the dominant pole and the unity-gain frequency come from
the core with its loop opened for AC by a 1e18 H inductor between ``out`` and
``fb``, biased by the bias chain at mid code. Any phase lag beyond the
dominant pole's at the unity-gain frequency is one more pole. Where the
Miller zero returns more phase than the higher poles take, there is none.

Supply current tables. The model's I(VDDA) and I(VDDB) come from the whole
channel at codes 0, 1, 2, 4 and 8 (the always-on units and each segment)
at 0, 27 and 70 C and at 1.62, 1.8 and 1.98 V, for the run's process. Each
temperature and supply is its own deck with its own header. Between points
the model interpolates linearly, and a code is the always-on current plus
each switched segment's share. A point whose OUT does not rest between 0.2
and 0.5 V is a false operating point. It is solved again with gmin at
1e-15 S, which moves the supply current by less than 0.2%.

Project rows on the model. signoff's goals see only a row's worst figure,
so two rows of the project's own hold the model at every corner: the model's
trimmed op-amp current against the transistors' at the same code, within 1%
(``model_trim_current``), and the model's own gain within the
specification's 33 to 35 dB (``model_gain_window``). The Cf fault has a
second entry that the latter must catch.

Ratio screen. The tester's two readings (mid code and the trimmed code c)
must agree with the DAC's unit count: the trimmed reading, scaled by
32 / (24 + c), must lie within 3.0% of the mid-code reading
(``trim_ratio_ok`` in ``model/trim_pkg.sv``). A leak L on VDDA adds to both
readings and moves the ratio by L (8 - c) / 320 uA. The screen adds no
reading.

Tester timing. The tester waits 10 us after each code change (I(VDDA)
settles within 2.1 us at ss_cold) and then measures for 1 ms. These are the
constants ``TRIM_SETTLE_US`` and ``TRIM_MEASURE_US`` of the trim package.

Self-checking trim bench. ``model/trim_tb.sv`` trims a grid of dies about
each corner's tables: a process scale from 0.60 to 1.60 in steps of 0.005,
which reaches past the trim range at both ends, and each DAC segment at
-3, 0 and +3 sigma of its mismatch (``dac_mismatch`` bench, 30 samples). Each
die is then read at 0, 13.5, 27, 48.5 and 70 C and at 1.62, 1.8 and 1.98 V.
An escape (a die that passes the check and leaves the 8% window) fails the
bench unless ``model/trim_misses.txt`` lists it with a reason.

Modes
-----

Building the settle and power-down modes changed the plan's "Modes" section
in the places below. The figures are from the schematic.

Settle switches. The plan put one switch across each element, a to b, with
its diffusions in a well of the element. That switch's body is the stage 1
well, which floats on the middle node. In one of 20 mismatch samples at
ss_cold the middle node sat 0.12 V above both ends after power-up, and the
switch, with VSG = VCM and that reverse body bias, had not pulled inp back to
VCM 1 ms after a falling step (56 mV of error at OUT). Each element now has
two switches, one across each stage and each in that stage's own well: XS1
from a to m in stage 1's well, XS3 from m to b in stage 2's well. SETTLE then
resets the middle node too, and each switch's body sits at one of its own
terminals. Every junction on a and m still sits at zero bias at rest, and
each switch's junctions lie across one stage only. Both are
pfet_01v8_lvt 1 um by 0.35 um, because the minimum width still left one
ss_cold sample unsettled. The gate line is driven low from VDDB by a static
inverter while SETTLE is high.

Release charge. The release edge lifts the stage 1 well through XS1's
gate-to-well capacitance by 2.4 to 2.9 fC. A cancelling device with every
terminal on the middle node, driven by the opposite edge one inverter later,
takes it back. An lvt cancelling device over-cancelled, because at VSG = VCM
its own inversion charge also lands on the well while the switch's channel
charge goes to a and b. A standard-Vt pfet_01v8 of 1 um by 0.25 um stays out
of inversion and leaves 0.06 to 0.72 fC (``release_charge`` bench). XS3's
charge goes to b, a low-impedance node.

Settle loop. With SETTLE high the op-amp is a follower through the switches'
on-resistance and the input node's 14.5 pF, and its phase margin is 9.1 deg
at tt (``settle_loop`` bench). No switch can hold 45 deg, because the op-amp
as a follower through an ideal switch has only 43.8 deg at ff_hot. The
plan's fallback, Cf reset from both plates with OUT opened from fb, leaves no
loop but releases the channel at VCM plus the op-amp's offset times the noise
gain of about 72, where the switches release it at VCM plus the offset: over
20 samples the offset after settling is -0.53 to +1.15 mV, so the fallback
would leave up to 82 mV of error against the 10 mV row. The switches are
therefore kept, the loop rings while SETTLE is high and settles well within
the pulse, and ``settle_loop`` stays unmet in ``signoff/pending``.

Settle bench. The settle bench does not start from a DC solution. It powers
the channel up from 0 V on a 10 us supply ramp with EN high, gives a first
2 ms pulse, as the host does after EN rises, and takes OUT's reference before
the step. A first pulse of 1 ms leaves the input nodes short of VCM in some
mismatch samples at ss_cold, because they start at 0 V and VCM arrives only
once the bias has started, so the host's pulse after power-up or EN rising is
2 ms. The TOhm nodes with the switches in let Newton stall or settle on a
false point under mismatch, and the pulse sets those nodes in any case.

Operating points. A false point with an input node at 12 V passes ngspice's
convergence test at reltol 3e-3, and a reltol of 1e-3 stalls Newton at 0 C.
The benches keep reltol 3e-3, ``benches/op_guard.py`` fails any printed DC
node level outside -0.3 V to 2.3 V, and the trim bench solves a stalled or
false point again with gmin at 1e-15 S, as the model bench already does for
its current table. Each bench that opens the servo loop seeds the mirror
gate too.

Power-down. EN low pulls the bias core's mirror gate to VDDB (every mirror
leg off), opens the trickle stack at its output, pulls the servo's n1 to VSS
and pulls the op-amp's ibias to VDDA. The mode buffers (``cells/mode_buf.sp``)
sit in ``afe_bias`` on VDDB and drive the core's gate lines.
