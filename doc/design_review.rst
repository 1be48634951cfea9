Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no
part in it and who got only the specification and the plan. They worked
concrete cases through it and reported each fault with its failing case. A
second reading of the plan and the specification found two more cases, and
the first transistor-level runs found a third. The changes that the first
cut made to the plan (``doc/plan_changes.rst``) were then reviewed in the
same way by a reviewer who had no part in them and who got only the
specification, the plan and the changes. It worked cases by hand and with
its own small decks of single kit devices, and read none of the circuits.
No limit was eased.

Each row names the test or the run that covers it. "Exists" means the test or
run is in the project now and runs in CI. "Later" means it comes with the
corners or the layout, and its item stands in ``signoff/pending`` until then.

Findings of the first review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - VCM of 0.5 V leaves the PMOS tail about 0.02 V at ss, 0 C and 1.62 V,
       because a pfet_01v8 pair device needs a VSG of 1.06 to 1.14 V there.
     - blocks a row
     - VCM is 0.35 V (0.7 x VREF from matched res_high_po units). The pair's
       n-well sits on its common source, M5 is sized for a saturation voltage
       of 0.12 V or less, the servo amplifier has a pfet_01v8_lvt pair and the
       bias core a PMOS pass device.
     - Exists: ``ac`` prints ``tail_vsd_v`` at every corner; ``trim`` judges
       ``opamp_current`` and ``cmrr_50hz`` at ss_cold.
       Later: the slow, cold, low-supply crossing run.
   * - DR2
     - Pseudo-resistor wells on VDD leak about 65 fA per input diffusion at
       70 C, so the high-pass corner reaches 1.3 to 2 Hz.
     - blocks a row
     - No pseudo-resistor well is on a supply. Each stage has its own well,
       tied to the stage's far node, so node a carries no well current and
       the junction conductances add in series. Node a carries one shared
       minimum diffusion.
     - Exists: ``high_pass_corner`` at 0 C and 70 C; ``ac`` prints the
       input and output DC.
   * - DR3
     - BSIM4's .noise shows a pseudo-resistor at 1.4 nV/rtHz where thermal
       equilibrium gives 240 uV/rtHz at 2 Hz, so the noise row misses its
       second-largest term.
     - risks a row
     - The noise bench measures each element's conductance G at its
       operating point and adds kT G / (pi^2 Cin^2 f1) per side.
     - Exists: the ``noise`` row prints ``sim_uv`` and ``pseudo_res_uv``;
       ``tests/test_noise_post.py`` checks the added term on a known
       resistor.
   * - DR4
     - A back-to-back string conducts only off current in one polarity, so a
       300 mV electrode step takes about an hour to recover.
     - product failure
     - Each stage holds one diode-connected device for each polarity.
     - Exists: ``benches/recovery.sp`` prints ``recovery_s``. It is a
       datasheet figure with no row, so it is run by hand
       (``make sim BENCH=recovery``), not in CI.
   * - DR5
     - With VDDA and VDDB on one pad the tester reads 12.5 uA at mid code,
       computes code 1 and sets 7.9 uA.
     - product failure
     - VDDA reaches its own pad, and the trim measures I(VDDA) alone.
     - Exists: the ``trim`` bench measures only I(VDDA), the model's trim
       bench (``model/trim_tb.sv``) reads only the model's I(VDDA), and the
       datasheet's pin table and trim section say that VDDA needs its own
       pad.
   * - DR6
     - Temperature, quantisation and supply together reach -7.5% of the 8%
       window at ff, 70 C and 1.62 V.
     - risks a row
     - The budget is rebuilt from these terms, the DAC outputs are cascoded
       and M5 and M7 have an Early voltage of 34 V or more.
     - Exists: ``opamp_current`` at every corner.
       Later: the fast, hot, low-supply crossing run.
   * - DR7
     - The pair sits near gm/ID of 15 to 19, not in weak inversion, so the
       thermal line and Cc were too small.
     - costs margin
     - The thermal line is 1.2 uVrms, and Cc comes from gm1 / (2 pi GBW)
       with gm1 from the charts.
     - Exists: ``sizing/size_opamp.py`` and ``tests/test_sizing.py``; the
       ``noise`` and ``upper_corner`` rows.
   * - DR8
     - An AC sweep from 0.01 Hz finds no high-pass crossing at 0 C, and gmin
       of 1e-15 S injects fifty times the real leakage.
     - false result
     - The sweep starts at 1 uHz, a missing crossing prints nothing, each
       temperature is its own run, and gmin is 1e-18 S.
     - Exists: ``high_pass_corner`` at 0 C. The gmin sensitivity run is
       recorded in ``doc/design_notes.rst``.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The pfet model has no n-well-to-substrate junction, so a floating
       pseudo-resistor well leaks without the simulation seeing it. Two
       elements leaking 60 fA each would give 1.35 pS and a 1.08 Hz corner.
     - blocks a row
     - Each pseudo-resistor well carries the kit's n-well junction diode with
       its drawn area and perimeter (36 fA each at ff and 70 C). Because the
       first stage's well is tied to the middle node, that current flows
       only through the second stage and lowers its resistance, never the
       first stage's.
     - Exists: ``high_pass_corner`` and ``noise`` at ff_hot include the
       diodes.
   * - R2-2
     - The production check passes a die whose TRIM1 segment is open: 11.74
       uA at mid code gives code 3, which delivers 9.25 uA, within 8% at the
       trim point but below 9.2 uA at 70 C.
     - product failure
     - The verification limit at 27 C and 1.8 V is 4.5%, the 8% window less
       the temperature and supply budgets. It is set once in the trim
       package.
     - Exists: ``tests/test_trim_bench.py`` runs the package's own
       verification on this die and on both edges of the limit; the
       ``trim`` bench prints ``test_pass``.

Case from the first transistor-level runs
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The channel's CMRR at 50 Hz was 57.4 dB at tt with no mismatch and
       42.7 dB at ff_hot. The pair's two halves sat at 0.37 V and 0.66 V of
       source-drain voltage, and the difference of their output conductance
       turned the tail's common-mode swing into an input error of 5.2e-4.
     - blocks a row
     - The mirror load's diode voltage matches the second stage's VGS
       within 50 mV (two 31 um by 20 um devices in series per side).
     - Exists: ``cmrr_50hz`` at every corner with 20 samples, worst 75.2 dB.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - Recovery from a 300 mV electrode step is slow in the polarity where no
       source-to-well junction of the element is forward biased. Worked by
       hand it takes 1 h for a rising and 5.6 h for a falling step at tt.
     - product failure
     - Still open. The simulated channel, whose output swings to the rail,
       recovers in 1.75 s (rising) and 710 s (falling) at tt and 27 C, but
       a falling step at 0 C is not back within 3000 s. A more symmetric
       element is needed.
     - Exists: ``benches/recovery.sp``, run by hand, figures in
       ``doc/design_notes.rst``. Listed in ``signoff/pending`` as
       ``recovery``.
   * - R4-2
     - Magic extracts no n-well-to-substrate diode, so the four well diodes
       in ``pseudo_res`` cannot match in LVS. Dropping them reads 0.525 pS
       instead of 0.323 pS at ff and 70 C.
     - blocks a row
     - Not built yet. When the core is drawn, the well diodes move into a
       schematic-only subcircuit that the decks include beside both the
       schematic and the extracted core, with the drawn well area and
       perimeter.
     - Later: the drawn core's LVS and extracted ``high_pass_corner``.
       Listed under ``afe_core_layout``.
   * - R4-3
     - Drawn as two generator devices, each stage gives nodes a and m about
       2 um of diffusion edge each, which gives 1.45 pS and a 1.15 Hz
       corner at ff and 70 C. A netlist with ad=0 and pd=0 adds a false
       0.29 pS per device.
     - risks a row
     - Not built yet. Each stage is to be drawn as one diffusion strip with
       a minimum contacted middle, and the extracted field edge of a and m
       kept under 1.5 um. All 153 MOS lines in ``cells/`` carry nonzero
       ad, as, pd and ps (checked by a script over every device line).
     - Later: the drawn core's extracted ``high_pass_corner``. Listed under
       ``afe_core_layout``.
   * - R4-4
     - The start-up stack never turned off. Measured (``signoff sim``,
       schematic), it fed 24 nA (ss_cold) to 150 nA (ff_hot) into the servo
       tail, whose own mirror unit carries 100 nA.
     - risks a row
     - Fixed. A copy of the bias current holds a kill node low once the
       mirrors run, and an inverter then turns the stack off. The stack
       injects less than 1e-4 pA when running, the servo margin rose from
       64.3 to 75.7 degrees (ff_hot), and start-up after a 1 us ramp takes
       24 us at ss_cold. Two other forms were tried first and missed the
       start-up row (``doc/design_notes.rst``).
     - Exists: ``servo_phase_margin`` and ``startup`` at every corner.
   * - R4-5
     - The one-point trim cannot see a leak on VDDA. A die with a 2.0 uA leak
       reads 12.0 uA at mid code, gets code 3 and passes at 10.44 uA with
       its op-amp 15.6% low.
     - product failure
     - Partly. The procedure's two readings now pass through a ratio screen
       (``trim_ratio_ok``), which adds no step. It rejects a constant leak
       of 1.1 to 2.4 uA at codes 0 to 4 and 12 to 15 and cannot screen codes
       6 to 10. A leak that grows as a junction does is too small at 27 C
       for either reading (R8-1). A reading at another code or with the bias
       off would change the specification's procedure and is not made here.
     - Listed in ``signoff/pending`` as ``trim_leak_screen``. The trim bench
       counts the leak dies it catches and misses (``doc/trim_screen.rst``).

The reviewer also worked these cases and found that they hold: the element's
conductance of 0.32 pS at ff and 70 C; no gate current in the pfet model; the
operating-point method at ff and 70 C and at ss and 0 C; the noise sum with
the larger effective input capacitance (4.6 uVrms by hand); the 4.5% test
limit, which rejects no good die; the tail headroom at ss, 0 C and 1.62 V.

Review of the drawn-core and model plan
---------------------------------------

The plan's sections on the drawn core and the model were reviewed before
design by a reviewer who had no part in them. R6-4 and R6-5 were fixed when
the model was built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6-1
     - Node sets of ``xdut.xcore.xres_p.n1`` and the op-amp's inner nets
       vanish in the flat extracted core, and ngspice only warns, so the
       cold operating point starts unseeded.
     - false result
     - The seeded and probed nets are nets of ``afe_core`` (``inp``,
       ``inn``, ``tail``, ``o1``, ``mir``), labelled on metal in the layout's
       top cell, and the middle nodes are its ports ``mid_p`` and ``mid_n``.
       ``benches/op_guard.py`` fails a run on "non-existent node" and on a
       missing hierarchical vector, and the trim bench runs the same check.
     - Exists: every row on the extracted core at ss_cold;
       ``tests/test_op_guard.py`` feeds the check logs with each warning;
       ``tests/test_trim_bench.py`` runs a deck that seeds a missing net.
   * - R6-2
     - A strap across the interleaved array nets about one plate (0.12 dB),
       so a coupling slip cannot move the gain row.
     - false result
     - The planted layout fault is a diffusion slip, sized on Magic's
       extraction: each pseudo-resistor stage gives its shared middle
       diffusion to the far node, so the input node sits on both end
       diffusions. LVS still matches, and at ff and 70 C the element's
       conductance rises from 0.31 pS to 1.38 pS, the high-pass corner from
       0.275 Hz to 1.22 Hz and the noise from 5.04 to 6.11 uVrms.
     - Exists: the ``pseudo_res_end_diffusions`` fault, caught by
       ``high_pass_corner`` on the extracted core.
   * - R6-3
     - The Cf fault edited only the netlist generator, so the extracted core
       kept one Cf unit and the fault went blind.
     - false result
     - ``cells/gen_cap_array.py`` holds the array's map, the netlist and the
       layout are both drawn from it, and the fault's build redraws the
       layout.
     - Exists: the ``feedback_cap_two_units`` fault, caught by
       ``gain_100hz`` on the extracted core.
   * - R6-4
     - The trim-bus fault moves no figure of the model.
     - blocks a row
     - The model reads the Cf count from the simulated netlist, so the Cf
       fault, which redraws the array with two units, takes the model's own
       gain to about 28 dB. The project row ``model_gain_window`` holds the
       model's gain to the specification's 33 to 35 dB.
     - Exists: the ``feedback_cap_two_units_model`` fault, caught by
       ``model_gain_window``.
   * - R6-5
     - The model reads the process spread away from the trim point.
     - false result
     - The ``model`` bench runs the whole current path at 27 C and 1.8 V for
       the run's process and at 0 and 70 C and 1.62 and 1.98 V, at codes 0,
       1, 2, 4 and 8, so the trimmed current and its drift come from
       simulation.
     - Exists: the project row ``model_trim_current`` (within 1% of the
       transistors at the same code, every corner), and
       ``model_current_interpolation`` between the table's points (R8-4).

Repairs from the review of the first landing
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - The blocks that stay schematic (``bias_core``, ``servo_amp``,
       ``trim_dac``, ``cm_bias``) carried no estimated wire loads.
     - risks a row
     - Every net but the supplies gets 1 fF plus 0.5 fF for each device
       terminal on it, written by ``cells/wire_loads.py``. The servo margin
       moved from 75.7 to 74.7 degrees (ff_hot) and the start-up from 24.1
       to 24.4 us (ss_cold).
     - Exists: ``tests/test_wire_loads.py`` holds every block to the rule;
       every row in ``signoff run``.
   * - R5-2
     - The sizing script took the pair's capacitance as 4.2 pF, while the
       channel implied about 15 pF.
     - costs margin
     - The ``input_cap`` bench measures Cp in the channel: 4.25 pF at tt on
       the schematic, 4.34 pF on the extracted core. The script takes
       Cgs + Cgb + M x Cgd from the charts, with each Miller factor from the
       loop's equations, and gives 4.27 pF. The 15 pF estimate was wrong.
     - Exists: ``tests/test_sizing.py`` runs the noise bench at tt and holds
       the script's prediction (3.75 uVrms) within 15% of its .noise part
       (4.11 uVrms).
   * - R5-3
     - The noise stretch is missed, and the drawn core adds capacitance on
       ``inp`` and ``inn``.
     - costs margin
     - ``inp`` and ``inn`` run about 20 um from the array to the pair. The
       extracted noise is reported beside the schematic's in the README.
     - Exists: ``noise`` on the extracted core in ``signoff run``, and
       ``make noise_schematic`` on the schematic.

Review of the drawn-core changes
--------------------------------

The changes of the first drawing (``doc/plan_changes.rst``, "Drawn core")
were reviewed before the core was assembled, by a reviewer who had no part in
them and who read only the specification, the plan and those changes. It
worked cases by hand and with small decks of single kit devices, and ran no
Magic, DRC, LVS or project bench.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7-1
     - ``mid_p`` and ``mid_n`` are ports of the core, so inside the channel
       ngspice knows them by the channel's net name, and a seed of
       ``xdut.xcore.mid_p`` is dropped.
     - blocks a row
     - The channel benches seed ``xdut.mid_p`` and ``xdut.mid_n``, and the
       core-alone bench seeds its own nets ``mid_p`` and ``mid_n``. Inner
       nets stay ``xdut.xcore.NET``.
     - Exists: every bench runs ``op_guard.py``, which fails on the
       warning, at every corner on the extracted core.
   * - R7-2
     - A meas of a device parameter that does not exist reads 0 with no
       message, and extraction renames the core's devices.
     - false result
     - ``op_guard.py`` fails a deck that takes a device parameter from
       inside the core, and a log with "no such vector".
     - Exists: ``tests/test_op_guard.py``.
   * - R7-3
     - The bottom plate spans the unit's whole width, so a 12.5 um
       horizontal pitch breaks capm.11 and capm.2b.
     - blocks a row
     - Horizontal pitch 13.1 um, vertical 12.5 um.
     - Exists: DRC of the core in ``signoff/afe_core.toml``.
   * - R7-4
     - ``fb`` leaving the centre Cf unit beside top plates would take the
       whole 5 fF budget.
     - costs margin
     - ``fb`` and ``vcm`` run on metal2 tracks under rows of dummies. The
       wiring's own ``fb`` to ``inn`` coupling is 0.34 fF above that of a
       Cin unit, whose own top-to-bottom term Magic reports as 9.8 fF.
     - Exists: the extracted ``gain_100hz``, 33.90 dB at tt against 33.95
       dB on the schematic.
   * - R7-5
     - The generator joins MIM plates only within a column, so a 17 x 2
       Cc wired through one column is 17 units.
     - blocks a row
     - The columns are joined with metal4 bars.
     - Exists: LVS of the core.
   * - R7-6
     - ``port make`` on the probed nets gives the core 15 ports, and a
       label text used twice can merge nets.
     - risks a row
     - Only the ten ports are ports. The probed nets get plain labels, each
       text once, and the pseudo-resistor block carries no labels.
     - Exists: LVS of the core, whose extracted netlist has exactly the ten
       ports.
   * - R7-7
     - ``fb``'s pin by the pseudo-resistor would leave the join with
       ``out`` to run over the pair or the array at the channel's level.
     - product failure
     - ``fb`` runs along the bottom edge to a pin 2.5 um from ``out``'s.
       The datasheet says to leave ``mid_p`` and ``mid_n`` open.
     - Exists: the layout script places both pins. The datasheet is
       pending.

Review of the model and the trim screen
---------------------------------------

The changes that building the model made to the plan
(``doc/plan_changes.rst``, "Model and trim screen") were reviewed after the
model's first cut was built and before it landed, by a reviewer who had no
part in them and who read only the specification, the plan and those
changes. It worked cases by hand and with small decks of single kit devices,
and ran no project bench, model or signoff.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8-1
     - The ratio screen moves by L (8 - c) / 320 uA, so it needs 9.6 uA at
       codes 7 and 9 and sees nothing at code 8. A leak that grows as an
       n-well junction does (about 390 times from 27 to 70 C) and reaches
       1 uA at 70 C is 3 nA at 27 C, where neither reading sees it, and the
       die leaves the window when hot.
     - note
     - The screen is described as a check of the DAC's unit count that also
       catches a large constant leak away from mid code. A leak screen would
       need a reading with the bias off, which is a change to the
       specification's procedure and is not made.
     - Exists: junction-leak dies in ``model/trim_tb.sv`` (3 nA and 35 nA at
       27 C), printed as ``trim_junction_leaks_escaped``. The row
       ``trim_leak_screen`` stays in ``signoff/pending``.
   * - R8-2
     - OUT follows VCM, so the false-point test (OUT between 0.2 and 0.5 V)
       passes a solution whose bias is 57% to 143% of nominal, or whose
       inputs are both wrong.
     - false result
     - Each temperature and supply's currents must also follow the DAC's
       units, I(c) / I(0) = (24 + c) / 24 within 1%, or the bench fails.
     - Exists: ``check_unit_counts`` in ``benches/model.py`` at every table
       point of every corner.
   * - R8-3
     - gmin of 1e-15 S exceeds the pseudo-resistor's own conductance at 0 C,
       so a re-solved point's inputs move by about 0.1 V and I(VDDA) by 0.15
       to 0.26%.
     - costs margin
     - Kept, because only the supply currents are read from a re-solved
       point and the move is far inside the 1% of the current rows. The
       re-solve is logged, and no conductance or input level is read from
       it.
     - Exists: the bench's progress log names each re-solved point.
       ``doc/design_notes.rst`` gives the one met (schematic, tt, 0 C).
   * - R8-4
     - ``model_trim_current`` compares the model at its own table points, so
       it can only see the superposition error (about 0.01%) and cannot fail.
     - false result
     - A second project row compares the model with the transistors where
       the model interpolates: 13.5 and 48.5 C, 1.71 and 1.89 V, codes 7 and
       15, within 0.5%.
     - Exists: ``model_current_interpolation`` at every corner (0.068% at
       tt on the extracted core).
   * - R8-5
     - The process scale has no temperature drift, while a mismatch error
       shrinks by 8% of itself from 27 to 70 C. A die with +6% of mirror
       mismatch reads about 0.5% lower at 70 C than the bench assumes.
     - costs margin
     - Not modelled. The reviewer's worst die moves from about -6.9% to
       about -7.4%, inside the 8% window.
     - Not covered by a run. The trim bench's worst passing die is 5.9% at
       tt and 6.1% at ss_cold.
   * - R8-6
     - The procedure had no wait after power-up, so a first reading taken
       while the bias still starts gives a wrong code.
     - product failure
     - The tester drives mid code from power-up and waits
       ``TRIM_POWER_UP_US`` (200 us, twice the start-up limit) before the
       first reading. The datasheet's test time includes it.
     - Exists: ``startup`` (24.4 us at ss_cold), the tester task in
       ``model/trim_tester.sv``.
   * - R8-7
     - The 1e18 H inductor closes the loop below about 0.1 Hz, so an
       open-loop gain read as OUT over a source would be wrong there.
     - note
     - A0 is read as v(out) / (v(inp) - v(inn)), which holds at any
       frequency, and the conductance from KCL at each input node.
     - Exists: ``tests/test_model_bench.py`` fits known open-loop responses.
   * - R8-8
     - The noise gain must count the coupling between the gates twice,
       (C_node + C_pair) / Cf, or the model's noise reads 1.4 dB low.
     - note
     - The model's node equations give that form.
     - Exists: ``tests/test_model_bench.py`` holds the model to it on a
       known node pair (72.2).
   * - R8-9
     - A raw code just past a clamp (I_mid of 7.84 to 8.10 uA or 13.62 to
       13.93 uA) is failed though the clamped code would hold 4.5%.
     - note
     - Kept as the plan's rule: a clamped code is a trim failure.
     - Exists: the trim bench counts these dies as overkill (1462 at tt,
       all clamped).


Review of the whole-macro and modes plan
----------------------------------------

The plan's sections on the whole macro and on the settle and power-down modes
were reviewed before either was built. R9-1 concerns the macro. R9-2 to
R9-5 concern the modes, and each is covered by a row or a bench of
``signoff/afe.toml``. The figures are from ``signoff run signoff/afe.toml``
on 2026-12-25 (extracted blocks) unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9-1
     - Listing only the flat ``afe_channel`` in ``signoff/afe.toml`` joins
       out to fb and the servo's break ports in metal, so the loop and servo
       benches could not insert their probes, and the benches that build on
       the bias blocks and on ``cells/afe_channel.sp`` would not run.
     - blocks rows
     - ``signoff/afe.toml`` lists ``afe_core`` and ``afe_bias`` as the drawn
       leaves, each with its layout key, and ``well_diodes``.
       ``cells/afe_channel.sp`` stays the schematic parent that every deck
       includes. It joins out to fb and the servo's output to the pass
       devices' gate, and ``afe_channel_open`` in the same file leaves both
       apart with the same instance names. The loop bench opens out from fb
       on ``afe_channel_open``, the servo bench opens the bias block between
       its two break ports, and the trim and model benches include the parent
       alone. The flat macro is judged only by the gain row of
       ``signoff/afe_channel.toml``.
     - Exists: every row of ``signoff run signoff/afe.toml`` at every corner
       with both blocks extracted (16 of 16 items met, 2026-12-25), and the
       gain row of ``signoff run signoff/afe_channel.toml`` (33.905 dB at
       worst, ff_hot).
   * - R9-2
     - Power-down current is set by the start-up circuit's waiting state.
     - product failure
     - EN low pulls the bias core's mirror gate to VDDB, opens the trickle
       stack at its output and pulls the servo's n1 to VSS, and the core
       pulls ibias to VDDA. With neither fix the bias block drew 3.5 uA at
       tt, and with the trickle stack opened but n1 free 37.7 nA
       (schematic).
     - Exists: ``power_down_current``, 0.066 nA at worst (ff_hot), and
       ``wake_startup``, 25.8 us at worst (ss_cold).
   * - R9-3
     - The op-amp's loop with SETTLE high is a second feedback amplifier.
     - blocks rows
     - Not repaired. Three ways were tried (design notes, "Settle loop"): the
       lvt switches give 9.1 to 18.6 deg, a near-ideal switch 43.8 deg at
       ff_hot because the op-amp as a follower has no more, and the reset of
       both plates of Cf would multiply the op-amp's offset by about 72 (up
       to about 82 mV at OUT). The switches are kept, and the loop rings but
       settles within the pulse.
     - Exists: ``settle_loop``, missed at 9.67 deg (tt) and listed in
       ``signoff/pending``; ``settle_recovery`` with 20 samples.
   * - R9-4
     - The off settle switch adds conductance across each element.
     - risks a row
     - Two switches, one across each stage in that stage's own well, so each
       junction lies across one stage. Budget missed: the switches add
       0.24 pS to an element of 0.49 pS at ff and 70 C (schematic,
       ``switch_conductance``), against 0.15 pS a stage. A minimum-width
       switch adds 0.15 pS but leaves a mismatch sample unsettled at ss_cold.
     - Exists: ``high_pass_corner``, 0.387 Hz at ff_hot and 70 C; ``noise``,
       5.20 uVrms at ff_hot. ``switch_conductance`` bench figure in the design
       notes.
   * - R9-5
     - The release edge puts charge on the element's middle node.
     - risks a row
     - A standard-Vt pfet_01v8 of 1 um by 0.25 um with every terminal on the
       middle node, driven by the opposite edge, cancels XS1's charge to
       0.72 fC or less (2.4 to 2.9 fC without it, schematic,
       ``release_charge``). XS3's charge goes to the low-impedance end.
     - Exists: ``settle_recovery``, 5.28 mV at worst over 20 samples
       (ss_cold), and the 10 s ``settle_late`` runs at tt and ff_hot in the
       design notes (5.7 mV at most, schematic).

Review of the modes changes
---------------------------

The changes that building the modes made to the plan (``doc/plan_changes.rst``,
"Modes") were reviewed after the first cut, by a reviewer who had no part in
them and who read only the specification, the plan, the earlier findings and
those changes. It ran single-device decks of the kit with seeded mismatch,
and for R14-1 and R14-2 a behavioural op-amp fitted to the follower margin
that the changes quote, so those two rest on a fitted model. It ran no
project bench or signoff.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14-1
     - The settle loop's margin was quoted at tt only. In the fitted model
       ff is worse (7.3 deg, and -4.3 to +3.2 deg with other fits), and each
       pF on OUT costs about 1.5 deg, so the second stage's 6.6 pF could make
       the loop oscillate while SETTLE is high.
     - risks a row
     - None in this stage: the transistors give 9.7 deg (tt), 17.0 deg
       (ss_cold) and 10.6 deg (ff_hot) on the extracted blocks, positive at
       every corner, and ``settle_recovery`` holds at ff_hot. The load of the
       second stage belongs to that stage's work.
     - Exists: ``settle_loop`` at every corner. Not run: the crossings and
       a load beyond the 2 pF of the benches.
   * - R14-2
     - No switch or op-amp speed reaches 45 deg: before any op-amp lag the
       feedback factor (1 + s R Cf) / (1 + s R (C + Cf)) leaves at most
       13.4 deg for 14.3 pF and 0.2 pF, and the switches' spread crosses that
       minimum at some corner.
     - blocks a row
     - The analysis is added to the three recorded attempts, and
       ``settle_loop`` keeps ``out_of_reach`` with those records; it stays
       printed as unmet with its best figure and in ``signoff/pending``.
     - Exists: ``settle_loop``; the design notes, "Settle loop".
   * - R14-3
     - XS1's diffusion on a adds about three times the conductance budget
       across stage 1, and the element's rise depends on the drawn well.
     - costs margin
     - The well diodes take the drawn wells' area and perimeter (14.89 um2,
       16.90 um for stage 1; 13.14 um2, 16.90 um for stage 2). The added
       conductance is measured, 0.24 pS on 0.49 pS at ff and 70 C, and
       carried in the budgets: 0.387 Hz and 5.20 uVrms at ff_hot.
     - Exists: ``high_pass_corner``, ``noise``; ``switch_conductance`` in
       the design notes.
   * - R14-4
     - At 70 C each pulse clears the leakage drop across the elements, which
       returns over about two minutes, and its side-to-side part does not
       cancel (sigma 8 mV, worst 17.9 mV at OUT in 50 pairs in the fitted
       model). A late reading against a reference taken right after the
       first pulse sees it return.
     - false result
     - ``settle_recovery`` takes its reference and its reading each 1 ms
       after a pulse, so the returning drop cancels there. The datasheet
       states the drift after a pulse at 70 C.
     - Exists: ``settle_recovery`` with 20 samples. Not run: a late reading
       with mismatch samples (the 10 s ``settle_late`` runs have none).
   * - R14-5
     - From power-up or a wake the input nodes start at 0 V and VCM arrives
       only once the bias has started, so a first pulse of 1 ms leaves more
       than 0.1 mV on inp in 58 of 200 samples at ss_cold, and the settle
       bench, which started its inputs at VCM, did not see it.
     - costs margin
     - The host's pulse after power-up or EN rising is 2 ms, and the settle
       bench powers up from 0 V with a first pulse of 2 ms.
     - Exists: ``settle_recovery`` (4.57 mV at worst on the schematic with
       the 2 ms first pulse).

The reviewer also worked these cases and found that they hold: the release
charge within 1 fC over 11 corner and temperature pairs and three supplies;
no junction forward biased at rest; step recovery within the 1 ms pulse at
ss_cold over 200 samples from a 300 mV falling step; ringing at about 9 deg
that decays in 8 us to 20 us; power-down states with no static path (by
inspection); and the guard against a false point at 12 V.

Repairs from the review of the second landing
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10-1
     - The README said that the channel's run ends SIGNOFF OPEN, while it
       ended SIGNOFF PASS.
     - false result
     - The README gives each configuration's verdict as its run prints it.
     - Exists: the last line of each ``signoff run`` in the CI log, which
       ``.ci/run`` prints.
   * - R10-2
     - ``benches/noise.sp``, ``benches/input_cap.sp`` and
       ``benches/noise_post.py`` took Cin as 50 units, while
       ``cells/gen_cap_array.py`` holds the counts.
     - risks a row
     - The generator also writes ``cells/cap_counts.sp``, which gives each
       group's count as a control-section constant (``.csparam``). Both
       decks include it, and the noise post script reads the counts from the
       generator's placement map.
     - Exists: ``tests/test_cap_array.py`` (the committed counts equal the
       generator's, and the file names each group); the ``noise`` row.
   * - R10-3
     - The datasheet's "expect about 108 dB once mismatch is counted" for
       the supply rejection of VDDB had no run behind it.
     - false result
     - The supply-rejection bench was run with 20 mismatch samples at every
       corner on the extracted blocks, and the datasheet gives its worst
       figures (105.6 dB at 1 kHz and 109.2 dB at 50 Hz, ss_cold).
     - Run: ``signoff sim signoff/afe.toml psrr --samples 20`` at tt, and
       with ``--corner ss_cold,ff_hot``, 2026-12-25. It is a datasheet
       figure with no row, so CI does not run it.
   * - R10-4
     - With both blocks extracted and two more configurations, CI must still
       finish within 15 minutes on 8 cores.
     - risks CI
     - The first clean-clone run took 1142 s: the ``model`` bench ran its
       twenty transistor runs one after another at each corner, in the
       channel's run and again under its planted fault. They now run four
       at once, the tests run on four pytest workers, and ``make signoff``
       runs the four configurations side by side. ``.ci/run`` prints its
       own time.
     - Exists: the ``.ci/run`` log of a clean clone on 2026-12-25, 662 s on
       8 cores with the bias block's planted fault added, all four
       configurations SIGNOFF PASS.

The wire estimates of R5-1 were removed with ``cells/wire_loads.py`` and its
test once the bias blocks were drawn, because every block's wiring is now
extracted.

Repairs from the review of the modes landing
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21-1
     - The datasheet gave VDDB rejection of 105.6 dB or more, measured
       before the settle switches and power-down devices.
     - false result
     - Rerun on the extracted blocks: 94.7 dB at worst.
     - Run: ``psrr`` with 20 samples, every corner, 2026-12-26.
