Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no
part in it and who got only the specification and the plan. They worked
concrete cases through it and reported each fault with its failing case. A
second reading of the plan and the specification found two more cases, and
the first transistor-level runs found a third. The plan was fixed for each,
and no limit was eased.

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
     - Exists: the ``trim`` bench measures only I(VDDA).
       Later: the model's self-checking trim bench and the datasheet's trim
       section.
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
