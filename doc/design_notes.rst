Design notes
============

Each note records a design failure met while building the first cut, its
cause and its fix. Figures are from the schematic, with the bench and corner
named.

Op-amp load too noisy
---------------------

The first load was one 31 um by 20 um nfet_01v8 per side in weak inversion.
The op-amp alone then gave 3.72 uVrms from 1 Hz to 1 kHz (``opamp_ol``, tt),
about 5.4 uVrms in the channel. The cause was the load's flicker noise at a
gm/ID near its maximum. A longer, stacked load in moderate inversion brought
the op-amp down to 2.4 uVrms. The load was later changed again for CMRR
(below), and the op-amp now gives 2.8 uVrms (``opamp_ol``, tt).

Nulling zero on the output pole
-------------------------------

Placing the nulling zero on the output pole, Rz = (1 + CL / Cc) / gm6, gave
an open-loop margin of only 50.6 degrees at ff_hot, because the mirror
doublet adds phase there. Rz now puts a left-half-plane zero at the GBW.
A lower zero (0.8 x GBW) was tried and rejected: at ss_cold with the top
trim code the crossing jumped to 8 MHz with 12 degrees of margin.

CMRR set by the pair's drain voltages
-------------------------------------

The first channel gave 57.4 dB of CMRR at 50 Hz at tt with no mismatch
(``trim``, tt), below the 60 dB limit, and 42.7 dB at ff_hot. The op-amp
alone had 65.6 dB at tt and 57.2 dB at ff_hot. The tail follows the input
common mode with a gain of 0.9975, and the two halves of the pair sat at
different source-drain voltages (0.37 V on the diode side, 0.66 V on the
output side), so their output conductances differed (13.1 nS against
7.5 nS per finger at tt). The difference turned the tail's swing into an
error current of (gds1 - gds2) / gm = 5.2e-4, which matched the measured
input error of 5.22e-4. The noise gain of about 125 then raised it at the
output. The load was changed to two 31 um by 20 um devices in series per
side, whose diode voltage matches the second stage's VGS, and the channel
now gives 75.2 dB worst of 20 samples at ff_hot (``trim``).

Pair capacitance and the noise gain
-----------------------------------

The channel's noise gain is (Cin + Cf + Cp) / Cin, where Cp is the
capacitance that the op-amp adds to an input node while the pair's own noise
drives the loop. The ``input_cap`` bench measures it. It drives a small
current at 10 Hz from the tail to one pair drain at a time, and takes
Cp = Cf x vout / (v(inn) - v(inp)) - Cin - Cf, with Cin and Cf read from one
MIM unit at the corner. Cp is 4.25 pF at tt, 4.36 pF at ss_cold and 4.18 pF
at ff_hot on the schematic, and 4.34 pF at tt on the extracted core
(``signoff sim ... input_cap``).

The sizing script first took Cp as the chart's Cgg times W. An earlier note
inferred about 15 pF from a common-mode run, and the measurement does not
bear that out. The script now takes Cp from the charts as Cgs + Cgb + M x Cgd,
overlap included. Cgs and Cgb end on the tail, which carries each half's own
noise, so each counts once. The loop holds M1's drain still, so M1's Cgd
counts once. M2's drain ``o1`` moves by -vout/A2, which takes 1/(beta A2),
about 0.37, off M2's Cgd. The script gives 4.27 pF, within 0.4% of the bench.
With it the script predicts 3.75 uVrms of op-amp noise at the input at tt
(1 Hz to 1 kHz), and the noise bench's .noise part reads 4.11 uVrms, of which
the op-amp gives 3.88 uVrms and the VCM reference 1.35 uVrms through Cf
(per-device .noise run, schematic). ``tests/test_sizing.py`` runs the noise
bench and holds the prediction within 15% of it. The pair's size is marginal
in the script: the next width down misses the 5% noise window by 0.03%.

Operating point at 0 C
----------------------

At 0 C the pseudo-resistors conduct about 0.1 fS, and Newton did not
converge. ngspice then fell back to a transient operating point without
an error, and one such run reported a conductance of 1.95 pS and a made-up
noise term of 3.2 uV. The benches now seed the input nodes, the
pseudo-resistor middle nodes, the servo's resistor node, VCM and the
op-amp's inner nodes from ``benches/channel_nodeset.sp``, and run with a
reltol of 3e-3 and 5000 iterations. ``benches/op_guard.py`` fails any run
whose log shows the fallback, and the noise post script does the same
check. A reltol of 1e-2 also converged, but it lets the TOhm nodes drift in
a transient, so it is not used.

Probe copies in the noise bench
-------------------------------

The noise bench first measured each pseudo-resistor's conductance on a copy
of the element between two ideal sources. At ss_cold the copies alone stopped
the operating point from converging, because their middle nodes are held
only by femtoamp currents. The bench now measures the element in place. At
1 mHz the current that Cin carries into the input node, divided by the
voltage across the element, has a real part that is the element alone. At
tt and ff_hot the two methods agree within 0.8% and 0.1%.

DAC units on a model bin edge
-----------------------------

DAC units of L = 20 um sit exactly on a model bin edge, and the operating
point at ss_cold failed there. The units are 16 um long.

Servo output range
------------------

A single-stage servo amplifier with a pfet_01v8_lvt pair could not pull the
pass gate up to about 1.0 V at ff_hot, because its output cannot rise above
its source. The servo now has a second stage that sinks current from a PMOS
diode in the bias core.

Start-up that never turned off
------------------------------

The first start-up stack fed the servo tail from the first resistor tap,
which sits at 0.4 V when running, so it never turned off. It injected
24 nA at ss_cold and 150 nA at ff_hot into a tail whose own mirror unit
carries 100 nA, and the servo margin was 64.3 degrees at ff_hot (``servo``).
Three replacements were tried (``startup`` and ``servo``, schematic):

1. A kill node (weak pull-up against a copy of the bias current) driving an
   NMOS that pulls the mirror gate down. The servo margin rose to 75.7
   degrees, but after a 1 us ramp the start-up took 133 us at ff_hot, over
   the 100 us limit. The kick released at about a third of the bias current,
   and the servo's compensation node then slewed on the bare tail current.
2. The same with a two-unit servo tail and then a weaker kick. The kill
   node went into a relaxation oscillation, and start-up still took 125 us
   (ff_hot) and 92 us (ss_cold).
3. The kill node driving a static inverter that turns the original stack
   off. The stack feeds the tail while the bias is off, as before, and
   injects less than 1e-4 pA once running. Start-up takes 7 to 24 us at the
   corners and 12 us at the crossings, and the worst servo margin is 75.7
   degrees. This form is in the cell.

gmin sensitivity
----------------

The high-pass corner was run with gmin of 1e-18 S and 1e-19 S (``ac``,
schematic). At 70 C, where the limit binds, it moves by less than 0.04%
at every corner (0.2809 Hz at ff_hot in both runs). The noise moves by less
than 0.1%. At 0 C the corner lies near 1e-4 Hz, four decades under the
limit, and it moves by 5% to 19%. There its value is set by the operating
point's tolerance rather than by gmin: with gmin fixed, changing only the
starting guess of the input nodes from 0.35 V to 0.34 V moved it by 36%.
The 5% criterion of the review is therefore met at 70 C and not at 0 C.

Slow recovery after a falling step
----------------------------------

After a 300 mV electrode step the output returns within 50 mV of rest
(1 mV at the input) in the times below (``recovery``, schematic, run with
``signoff sim`` on 2026-12-25 and capped at 3000 s).

=================== ============ =============
Corner              Rising step  Falling step
=================== ============ =============
tt, 27 C            1.75 s       710 s
ff, 27 C, 1.98 V    3.58 s       579 s
tt, 0 C             103 s        not back in 3000 s
ss, 0 C, 1.62 V     not back     not back in 3000 s
=================== ============ =============

At ss and 0 C the output re-entered the band at 18 s after a rising step
but had left it again by the end of the run. The pseudo-resistor conducts
28 fA with its input 0.3 V above the far end but only 2 fA with it 0.3 V
below (tt), so a falling step is slow. This is a datasheet figure with no
row. A more symmetric element is left for a later revision.

Drawn core
----------

The core is 294.8 um x 165.4 um (48,757 um2, the LVS figure of ``signoff run
signoff/afe_core.toml``). The figures below come from the extracted netlist
(``signoff extract signoff/afe_core.toml afe_core``, capacitance only).

=============================================== ============
Extracted coupling                              Value
=============================================== ============
``out`` to ``inn``                              0.001 fF
``out`` to ``inp``                              0.002 fF
``fb`` to ``inn``, less the Cf unit's own term  0.73 fF
``fb`` to ``inp``                               0.53 fF
``inp`` to ``inn``                              69.8 fF
``inn`` to ``vss``                              73.6 fF
``inp`` to ``vss``                              76.7 fF
=============================================== ============

Magic reports about 9.8 fF from each MIM unit's top plate to its bottom
plate beside the device itself, on every Cin and Cf unit alike, so it
leaves the capacitor ratio alone. The extracted gain at 100 Hz is 0.05 dB
below the schematic's at every corner. Most of the coupling from ``inp`` to
``inn`` is the array's top-plate buses running beside plates of the other
net. It carries almost no signal, because the loop holds the two inputs
together. Narrowing those buses from 1 um to 0.5 um lowered it from 66 fF to
57.5 fF in the array alone.

The n-well diodes of the pseudo-resistors are simulated beside the extracted
core, because Magic extracts no well junction. Without them the extracted
channel at ff_hot and 70 C gives a high-pass corner of 0.444 Hz and 4.99 uVrms
of noise. With them it gives 0.275 Hz and 5.04 uVrms (``signoff sim ... ac
noise --corner ff_hot`` on a copy of the channel without ``Xwells``, and
``signoff run signoff/afe.toml`` with them). Their leakage pulls the input nodes about 11 mV down and changes
the elements' conductance, so the diodes are part of both rows.

Failures met while drawing it:

1. A horizontal pitch of 12.5 um for the array failed Magic's capm.11 and
   KLayout's capm.2b. The unit's bottom plate spans its whole 11.86 um
   width, and the rule needs 1.34 um from it to the next unit's MIM. The
   pitch is 13.1 um across and 12.5 um up.
2. The op-amp's dummy cover plates of metal1 came closer than 0.28 um to the
   next device. Metal1 wider than 3 um needs that spacing (Magic's full
   rules). The plates were trimmed.
3. The first op-amp block drew the Miller capacitor as one 17 x 2 generator
   array and came to 320 um x 64 um, which made the core 0.084 mm2 with much
   empty space. Splitting the capacitor into three arrays under the
   transistors gave a block of 104.8 um x 153.5 um and the core above.
4. On the extracted core the channel's CMRR at 50 Hz fell to 65.9 dB (worst
   of 20 samples at ff_hot, against 75.6 dB on the schematic). Both rows of
   the pair ran ``inp`` on the outer gate line, so ``inp`` had 16.4 fF to
   ``vss`` inside the op-amp block and ``inn`` 9.3 fF. A common-mode input
   then divides unequally onto the two inputs, and 6 fF of imbalance out of
   about 10.5 pF at a gain of 50 limits the CMRR to about 64 dB. The lower
   row now runs ``inn`` outside, so each input has one inner and one outer
   line. The imbalance fell to 2.5 fF over the whole core and the CMRR rose
   to 77.7 dB (``signoff sim signoff/afe.toml trim --corner ff_hot``).

Whole macro
-----------

The bias block is 74.50 um x 158.20 um (11,788 um2) and the macro 386.28 um x
178.40 um (68,912 um2), the LVS figures of ``signoff run
signoff/afe_bias.toml`` and ``signoff run signoff/afe_channel.toml``. The bias
block's extracted wiring is 831 fF (``afe_bias.wiring_fF``). The nets below
carry the most, from ``signoff extract signoff/afe_bias.toml afe_bias``
(capacitance only), beside the estimates that the schematic carried until the
block was drawn.

=========================================  ==========  ==========
Net                                        Extracted   Estimate
=========================================  ==========  ==========
``idac`` (DAC input and its gate line)     216.6 fF    28.5 fF
``n1`` (servo compensation node)           175.7 fF    10.5 fF
``vcm``                                    116.1 fF    8.5 fF
DAC segment gates ``g3`` to ``g0``         88 to 37 fF 6 to 2.5 fF
``vr``                                     27.8 fF     6.5 fF
``bias`` (servo tail, with its well)       27.6 fF     2 fF
``pass_gate`` (mirror gate)                11.2 fF     14 fF
=========================================  ==========  ==========

Most of ``n1`` and ``vcm`` is the MIM units' plate edges, about 5% of their
3.2 pF and 2 pF, and most of ``idac`` is the DAC array's full-length gate
strips. The servo margin moved from 75.7 deg on the schematic to 74.5 deg on
the extracted block, and the start-up from 24.1 us to 25.2 us (ss_cold, 1 us
ramp). The trim DAC's settling after a code change grew from 2.07 us to
2.20 us (ss_cold, code 8 to 15), inside the tester's 10 us wait.

Failures met while drawing it:

1. The first LVS of the bias block found every sub-block's pins open. The
   script placed the sub-blocks before setting ``snap internal``, so Magic
   read their offsets in its default units and put them elsewhere. The grid is
   now set before the first placement.
2. KLayout and Magic flagged the via stacks' pads of metal3 and metal4 under
   the minimum area of 0.24 um2 (0.4 um squares). The pads above metal1 are
   0.5 um squares.
3. The macro's contacts on the pseudo-resistors' middle-node pins came 0.07 um
   from the element's own metal2 (met2.2). The contacts now sit 0.75 um out
   from each pin, on the side away from the element.
4. The macro's gain row first failed as "met on the schematic", because the
   configuration listed ``well_diodes``, which has no layout. The macro's
   bench includes the well diodes itself, as the core's bench does, and the
   configuration lists the macro alone.
5. Runs to the macro's edge ended half their width outside it, so the LEF's
   outline was 386.58 um x 178.90 um and four pins stopped short of it. Runs
   to an edge now stop half their width short, and every pin ends on the
   outline.
6. The planted fault of the reversed trim bus no longer applied once the
   channel's parent changed. The patch now reverses the bus at the bias
   block's instance.

Planted fault of the bias block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias block's planted layout fault took four attempts, each on a patched
copy of the project on 2026-12-25. The first three found no slip that LVS
passes and a row catches; the fourth is the fault that ``signoff/afe.toml``
plants.

1. The resistor array drawn at l = 60 um instead of 100 um (its offsets follow
   the length, so the wiring stays whole). The bias current then rises by
   two thirds, which the trim cannot take back, and ``opamp_current`` would
   miss. LVS refuses it: it merges each chain's series units and compares
   their length ("Xcore/XR1 is res_high_po W=0.35 L=500 in the schematic and
   W=0.35 L=300 in the layout", ``signoff run signoff/afe_bias.toml --only
   lvs``). LVS does pass a resistor whose body terminal differs (tried with a
   cm_bias unit's body on VDDB in the schematic), but the body reaches only
   the resistor's parasitic capacitance in the model.
2. A slip that adds capacitance inside the servo loop, for the
   ``servo_phase_margin`` row. The servo bench with an added capacitor (schematic,
   ff_hot, against 75.7 deg) gives 65.6 deg for 0.3 pF and 49.0 deg for 1 pF
   on ``vr``, 51.7 deg for 1 pF on the pass devices' gate, 63.5 deg for 0.3 pF
   on the servo mirror's ``n3``, and 68.3 deg for 50 fF from ``n1`` to
   ``vr``. The largest capacitance that a slip LVS cannot see adds here is
   about 0.2 pF (the resistor array's area in an n-well tied to ``vr``, at
   0.12 fF/um2) or 0.11 pF (the servo mirror's two dummies with their gates on
   ``n3``), which costs under 10 deg.
3. A DC slip. Every DC path in the block runs through devices, and LVS
   compares their kinds, sizes after merging, and all four terminals of each
   MOS (tried with the servo pair's bulk on VDDB in the schematic: "port vdd lacks 2
   pfet_01v8_lvt body"). Slips of placement, such as a unit of one mirror leg
   swapped with one of another, leave the netlist unchanged, and the
   simulation has no gradient to show them.
4. A slip of unit size that LVS merges away. LVS adds the widths of parallel
   devices before it compares them, so a mirror leg of five 0.5 um units
   drawn as one pfet 2.5 um wide matches the schematic. The kit's narrow
   pfets have a lower threshold than wide ones: in a schematic operating
   point at tt, five units beside a ten-unit diode at 1 uA copy 0.499 uA and
   one 2.5 um device copies 0.120 uA. ``tests/faults/dac_leg_one_wide_device.patch``
   draws the DAC input leg so, in five slots of the mirror column. On the
   patched copy, ``signoff run signoff/afe_bias.toml --only drc,lvs,pex``
   passes DRC and LVS, the extracted block holds one pfet of w = 2.5, and
   ``signoff run signoff/afe_channel.toml --only lvs`` passes. The trim bench
   on the extracted blocks (``signoff sim signoff/afe.toml trim --corner tt
   --samples 0``) reads 2.45 uA at mid code against 9.91 uA unpatched, clamps
   the code at 15, and the op-amp current is 2.99 uA against the row's 9.2 uA
   to 10.8 uA. The fault ``dac_leg_one_wide_device`` plants the patch and
   rebuilds the layout, and ``opamp_current`` must miss; in ``signoff run
   signoff/afe.toml --only faults`` it read 2.42 uA to 4.05 uA after trim
   over the three corners, on the extracted blocks. Every unit of the
   drawn mirror column is a 0.5 um device, as the schematic's are.

Settle and power-down
---------------------

SETTLE closes two pfet_01v8_lvt switches of 1 um by 0.35 um across each
pseudo-resistor, one across each stage in that stage's own well, and EN low
turns every bias leg off. ``doc/plan_changes.rst`` ("Modes") gives the
arrangement. The figures below are from the schematic, with ``signoff sim``
on 2026-12-25, unless a line says otherwise.

Hand analysis. With SETTLE high the inp switches tie inp to VCM and the inn
switches tie inn to fb, so the op-amp follows VCM and each Cin charges to its
electrode's level through the electrode. The lvt switch sees VSG = VCM =
0.35 V at worst, in weak inversion at ss and 0 C, so its current saturates at
a few nA. A falling 300 mV step leaves inp about 0.19 V below VCM on 14.5 pF,
2.7 pC to move, so the minimum-width switch needs most of the 1 ms pulse and
a sample whose threshold sits 2 sigma high does not finish. At 1 um the
switches carry 2.4 times as much and every sample settles. XS1's gate oxide
is about 2.8 fF (1 um by 0.35 um at 8 fF/um2), so the 1.62 V release edge can
put up to 4.5 fC on the middle node's 10 fF. The bench measures 2.4 to
2.9 fC, because only the part of the swing above the flat-band voltage
reaches the well.

============================================== =========== =========== ===========
Figure                                         tt          ss_cold     ff_hot
============================================== =========== =========== ===========
Release charge on the middle node, cancelled   -0.06 fC    +0.72 fC    +0.25 fC
Release charge, cancelling device held         -2.41 fC    -2.57 fC    -2.93 fC
Conductance of one element, switches off       7.4 fS      0.20 fS     0.73 pS
Conductance of the element alone               5.1 fS      0.15 fS     0.49 pS
Settle loop phase margin                       9.1 deg     17.0 deg    10.4 deg
Settle error, worst of 20 samples              3.73 mV     4.45 mV     3.80 mV
OUT less VCM after a pulse, 20 samples         -0.50 to    -0.51 to    -0.53 to
                                               +0.56 mV    +0.51 mV    +1.15 mV
============================================== =========== =========== ===========

The release charge is the ``release_charge`` bench's figure, taken by a
source that holds the middle node at VCM, with its sign as the bench prints
it. The budget is 1 fC either way. The
conductances are the ``switch_conductance`` bench's, at zero bias with the
middle node floating on its well diode. At ff and 70 C the switches add
0.24 pS to the element's 0.49 pS, far over the plan's 0.15 pS a stage: the
high-pass corner at 70 C rises from 0.283 Hz to 0.397 Hz at ff_hot (limit
1 Hz) and the noise from 5.04 to 5.22 uVrms (limit 6 uVrms, ``ac`` and
``noise`` benches). A minimum-width switch adds 0.15 pS and does not settle.

Late error. The released charge spreads through the stages over seconds at
27 C. ``settle_late`` follows the rising step for 10 s with gear integration
and 50 us steps. Its 1 ms figures agree with the ``settle`` bench's.

=========== ======== ======== ======== ========
Corner      1 ms     100 ms   1 s      10 s
=========== ======== ======== ======== ========
tt          3.56 mV  5.66 mV  5.53 mV  3.75 mV
ff_hot      3.11 mV  3.31 mV  -0.11 mV -0.20 mV
=========== ======== ======== ======== ========

Most of the error at 1 ms and 100 ms is the electrode's own time constant:
100 kOhm with 10 nF and Cin is 1 ms, so a pulse of 1 ms leaves 37% of the
last 0.1% of the step still to arrive through Cin. A longer pulse removes it.

Power-down. Without its two fixes the bias block drew 3.5 uA with EN low
(tt), and with the trickle stack opened but n1 free, 37.7 nA. With both, the
channel draws 0.017 nA at tt and 0.070 nA at ff_hot (``power_down`` bench,
I(VDDA) 0.039 nA and I(VDDB) 0.031 nA there, averaged over the last 0.5 ms of
a 2 ms run because I(VDDA) is still falling at 2 ms). After EN rises the
bias is within 1% in 11.7 us at tt, 24.3 us at ss_cold and 7.8 us at ff_hot
(``wake`` bench), and I(VDDA) returns within 0.006% of its value before the
power-down.

Settle loop
~~~~~~~~~~~

With SETTLE high the switches put their on-resistance and the input node's
14.5 pF inside the op-amp's loop, with a zero about 72 times higher, as R9-3
found. Three ways were tried, each recorded with its run in ``doc/settle_loop/``, and
none meets 45 deg:

1. One minimum pfet_01v8_lvt switch across each element: 9.1 deg at tt,
   18.6 deg at ss_cold, 10.3 deg at ff_hot. The switches as built (two of
   1 um across each element) give 9.1, 17.0 and 10.4 deg.
2. An nfet_01v8 switch driven from VDDB, 0.6 um to 5 um by 0.15 um, whose
   few kOhm put the pole far above the crossover: 47.1 to 49.4 deg at tt,
   50.4 to 53.6 deg at ss_cold and 42.1 to 43.8 deg at ff_hot. The op-amp
   as a follower has only about 44 deg at ff_hot, so no switch reaches 45
   deg there, and an nfet's diffusions on inn would also need an isolated
   p-well on the element, which was not drawn.
3. Cf reset from both plates with OUT opened from fb, the plan's fallback,
   which leaves no loop. The channel is then released at VCM plus the
   op-amp's offset times the noise gain, about 72. The offset left after a
   pulse is -0.53 to +1.15 mV over 20 samples at the three corners, so the
   fallback would leave up to about 82 mV at OUT against the 10 mV row. It
   was not built.

The switches of attempt 1 are kept. While SETTLE is high the loop rings at
about 170 kHz and settles well within the pulse, so ``settle_recovery``
holds, and ``settle_loop`` stays in ``signoff/pending`` with its best figure.
A follower margin of 45 deg needs an op-amp change (more Cc while SETTLE is
high, or a stronger output stage), which would move the locked rows.

False operating points with the switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the switches in, 4 of 20 mismatch samples of the ``ac`` bench at tt
found a DC point with inn at 12.6 V, the inn element's middle node at 17 V and
OUT at 3.1 V. There the switch's model carries 104 uA at a body bias of
-13.8 V, and at reltol 3e-3 a 17 V node converges within 50 mV. A reltol of
1e-3 removed every false point at tt but stalled Newton at ss and 0 C even
without mismatch. Lowering abstol, vntol, more gmin or source steps, and
``noopiter`` each only moved the failures between samples. The benches keep
reltol 3e-3 and defend against the false point instead: ``op_guard.py`` fails
a run whose printed DC node levels leave -0.3 V to 2.3 V, the trim bench
solves a stalled or false point again with gmin at 1e-15 S, and the settle
bench starts from a supply ramp rather than a DC point. Seeding the mirror
gate removed a zero-current bias point that a stalled cold run had found.

Model
-----

The model's parameters come from block runs in ``benches/model.py``. Four
readings failed on the way, each on the extracted core with ``signoff sim
signoff/afe.toml model`` on 2026-12-25.

1. The op-amp's input noise was first taken as the open loop's output noise
   over its gain. The model then gave 3.1 uVrms at tt against 4.15 uVrms
   from the transistors, and the reading was 2.8 times too low at 1 Hz and
   right above 100 Hz. With the loop open, OUT swings to kilovolts in the
   linear analysis, and its couplings of under 1 fF onto the gates (``fb``
   to ``inp`` is 0.53 fF) close a second loop whose gain is about 3 at 1 Hz.
   The noise is now read in the closed core, as the output noise times
   \|1 - A b\| / \|A\| with the feedback factor b measured there. The fit of
   a white floor and a flicker term then lies within 10% of every point, and
   the model gives 4.11 uVrms at tt.
2. The capacitance between the gates was first read with a test current from
   the tail into one drain, as the input-capacitance bench does. It gave
   4.31 pF by KCL at ``inn`` and 0.04 pF at ``inp``, because the test current
   moves the tail. With that value the model's upper corner was 9.9 kHz
   against 12.7 kHz. A test current between the two drains leaves the tail
   still. It gives 2.16 pF and 2.18 pF at the two nodes, and the model's
   upper corner is 12.6 kHz. The bench now fails when the two nodes disagree
   by more than 10%.
3. At ss_cold the open loop's phase at its unity-gain frequency is -85.6 deg,
   less lag than the dominant pole alone gives, because the Miller zero
   returns more phase than the higher poles take. The fit of a second pole
   failed there. The model now takes no second pole in that case.
4. The supply-current table found a false operating point on the schematic
   at tt, 0 C and 1.8 V with code 4: OUT at 3.14 V and I(VDDA) at -31.6 mA,
   after gmin stepping. A point whose OUT does not rest between 0.2 V and
   0.5 V is now solved again with gmin at 1e-15 S, which gave 8.785 uA
   against 8.770 uA and 8.780 uA from two other ways of reaching the point.
