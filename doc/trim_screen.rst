Trim bench and leak screen
==========================

The trim bench ``model/trim_tb.sv`` runs the tester's procedure on the
real-number model for a grid of dies and checks that no die passes the trim
check and then leaves the 8% window over 0 to 70 C and 1.62 to 1.98 V. The
procedure is the ``run_trim_screened`` task of ``model/trim_tester.sv``, and
every constant and equation comes from ``model/trim_pkg.sv``.

Running the bench
-----------------

``benches/model.py`` compiles and runs the bench at each corner with the
corner's own package. To run it by hand on the committed tt package, start
from the project's root::

    iverilog -g2012 -s trim_tb -o build/scratch/trim_tb.vvp \
        tests/cases/afe_corner_pkg_tt.sv model/trim_pkg.sv model/afe_channel.sv \
        model/trim_tester.sv model/trim_tb.sv
    vvp -n build/scratch/trim_tb.vvp

A run takes 25 to 40 s of CPU. The bench reads ``model/trim_misses.txt``
from the working directory, and ``+misses=PATH`` names another list.
``tests/test_trim_tb.py`` runs it on the tt package, with a planted
temperature drift and with listed misses.

Dies
----

Each die is the corner's measured current tables with three changes. A
process scale multiplies every current and stands for the res_high_po sheet
resistance and for the mismatch of the always-on units, which moves every code
alike. An error on each of the four switched segments stands for the DAC's
mismatch. A leak on VDDA is added only to the leak dies.

The process scale runs from 0.600 to 1.600 in steps of 0.005 (201 points). The
trim range is 0.82 to 1.37 at tt, 0.90 to 1.52 at ss_cold and 0.72 to 1.21 at
ff_hot, so dies clamp at both ends at every corner. Each segment takes -3, 0
or +3 sigma, which gives 81 mismatch cases and 16281 dies. The corner's own
die (scale 1, no mismatch) is trimmed first and must pass.

Segment sigma
~~~~~~~~~~~~~

The sigma of each segment against the always-on units comes from
``benches/dac_mismatch.sp``. The deck holds the bias block alone, so the DAC
is fed by its own 0.5 uA leg of the bias mirror, and sinks its output from a
copy of the op-amp's bias diode. It prints each segment's current and its
error against the unit current of the always-on units. It was run twice, with
the DAC as its schematic and as the drawn bias block's extracted netlist. The
grid keeps the first run's sigmas. The second run exceeds them only for
segment 0, by 7%, which lies inside the 13% that 30 samples allow.

=======  =====  =====================  =====================  =================
Segment  Units  Schematic DAC          Drawn DAC              Used in grid (%)
                mean / sigma (%)       mean / sigma (%)
=======  =====  =====================  =====================  =================
0        1      -1.26 / 3.02           +0.17 / 3.21           3.0
1        2      -0.52 / 2.49           -1.17 / 1.93           2.5
2        4      -0.64 / 1.62           -0.45 / 1.31           1.6
3        8      -0.90 / 1.24           -0.84 / 1.18           1.25
=======  =====  =====================  =====================  =================

The figures are from ``signoff sim signoff/afe.toml dac_mismatch --corner tt
--samples 30`` (seeds 1 to 30), first with the schematic DAC fed from VDD
through 2.4 MOhm and then, on 2026-12-25, on the extracted bias block. The mean
error is already in the model's measured tables, so only the sigma goes into
the grid. With 30 samples a sigma is known to about 13%.

Sweep and verdict
~~~~~~~~~~~~~~~~~

After the procedure the code is held, and the model's I(VDDA) is read at 0,
13.5, 27, 48.5 and 70 C, each at 1.62, 1.8 and 1.98 V. The model interpolates
linearly between its table points, so these points contain every extreme.

=========================  ===========================================================
Figure                     Meaning
=========================  ===========================================================
``trim_dies``              Dies of the process and mismatch grid
``trim_pass``              Dies that pass the tester's check
``trim_escapes``           Dies that pass the check and leave the 8% window somewhere
``trim_overkill``          Dies that fail the check and stay inside the window everywhere
``trim_clamped``           Dies whose code sits on a clamp
``trim_worst_error_pct``   Largest error of a passing die over the sweep
``trim_listed_misses``     Escapes that ``model/trim_misses.txt`` lists
``trim_ratio_worst_pct``   Largest ratio error of a passing die (see below)
``trim_ratio_rejects``     Passing dies that the ratio screen rejects
``trim_leak_dies``         Dies with a leak on VDDA
``trim_leaks_caught``      Leak dies that the check or the ratio screen rejects
``trim_leaks_missed``      Leak dies that both accept
``trim_junction_leak_*``   Dies with a leak that grows as a junction does (below)
=========================  ===========================================================

The bench fails (a line starting with ``error`` and a non-zero exit from
``vvp``) on an escape that is not listed, on a listed miss of the corner that
did not escape, on a passing die that the ratio screen rejects, on a clamped die that
passes, when no die clamps at one end of the grid, and when the corner's own
die fails the check. A missed leak is reported and does not fail
the bench.

To accept an escape, add a line to ``model/trim_misses.txt`` with the corner,
the die label that the bench printed and a reason of three words or more::

    ss_cold p1.105_m-++- drift at 70 C exceeds the test margin

A label is ``p`` and the process scale, then ``_m`` and the sign of the error
on segments 0 to 3. A missing list or a line without a reason is an error.

Results
~~~~~~~

The tt column is from ``tests/cases/afe_corner_pkg_tt.sv``. The other two are
from the packages that ``benches/model.py`` wrote at ss_cold and ff_hot on the
extracted core.

========================  ======  =======  ======
Figure                    tt      ss_cold  ff_hot
========================  ======  =======  ======
``trim_dies``             16281   16281    16281
``trim_pass``             8991    9936     7965
``trim_escapes``          0       0        0
``trim_overkill``         1462    1580     1305
``trim_clamped``          7290    6345     8316
``trim_worst_error_pct``  5.888   6.094    5.809
``trim_listed_misses``    0       0        0
``trim_ratio_worst_pct``  2.391   2.391    2.391
``trim_ratio_rejects``    0       0        0
``trim_leak_dies``        28      28       28
``trim_leaks_caught``     3       3        3
``trim_leaks_missed``     25      25       25
========================  ======  =======  ======

Every overkill die is a clamped die whose clamped code still holds the window.
The margin to an escape is about 2%. Raising the 70 C table entries by 6%
gives 6 escapes, and by 10% gives 4946.

Leak screen
-----------

The procedure reads I(VDDA) at mid code 8 and at the trimmed code c. Without a
leak both readings are the DAC's unit current S times the units that are on,
so their ratio is (24 + c) / 32. A leak L on VDDA adds to both readings::

    I_mid = 32 S + L
    I_trim = (24 + c) S + L

The ratio error, the trimmed reading over the mid-code reading scaled by
32 / (24 + c), is then::

    delta = L (8 - c) / ((24 + c) I_mid)

A die whose code is exact has I_mid = 32 x 10 uA / (24 + c), and then
delta = L (8 - c) / 320 uA. A leak raises the ratio below mid code and lowers
it above. At code 8 both readings are taken at the same code, so the ratio is
exactly one and no leak can show.

Rule and limit
~~~~~~~~~~~~~~

``trim_ratio_ok(i_mid_ua, i_trimmed_ua, code)`` in ``model/trim_pkg.sv``
passes a die when the ratio error lies within ``TRIM_RATIO_PCT`` (3.0%). The
tester task ``run_trim_screened`` returns it as ``ratio_ok`` next to the
outputs of ``run_trim``, and adds no reading.

DAC mismatch moves the ratio too. To first order the error is the mismatch of
the segments that are on at code c, weighted by their units over 24 + c, less
a quarter of segment 3's error. The grid's worst case is 2.39% at code 7,
where segments 0 to 2 are on and segment 3 is off. The limit of 3.0% leaves
0.6% above it for the tables' own ratio offset, which is 0.24% at code 0 and
changes by less than 0.01% between tt, ss_cold and ff_hot.

Note that for a die whose code is exact the leak moves the trimmed reading by
the same fraction, I_trim = 10 uA + L (8 - c) / 32. The 4.5% check therefore
already rejects a large leak. The screen rejects it at two thirds of that
leak, and unlike the check it does not depend on where the die falls within
its code, which moves the trimmed reading by up to 2%.

Smallest leak rejected
~~~~~~~~~~~~~~~~~~~~~~

The bench searches, at each code, the smallest leak that the screen rejects on
a die without mismatch placed in the middle of that code with the leak
included. The last column estimates the leak that is rejected on every
passing die of the grid, (3.0% + worst ratio error) x 320 uA / |8 - c|.

====  ===================  ====================  ====================
Code  Worst ratio error    Smallest leak,        Leak rejected on
      of good dies (%)     centre die (uA)       every die (uA)
====  ===================  ====================  ====================
0     1.19                 1.11                  1.7
1     1.52                 1.28                  2.1
2     1.70                 1.52                  2.5
3     1.99                 1.84                  3.2
4     1.75                 2.32                  3.8
5     2.01                 3.13                  5.3
6     2.16                 4.74                  8.3
7     2.39                 9.59                  none
8     0                    none                  none
9     0.31                 none                  none
10    0.52                 4.77                  5.6
11    0.80                 3.17                  4.1
12    0.70                 2.36                  3.0
13    0.96                 1.88                  2.5
14    1.13                 1.56                  2.2
15    1.36                 1.33                  2.0
====  ===================  ====================  ====================

The screen cannot work at code 8. At codes 7 and 9 it needs a leak close to
the whole supply current, and at codes 6 and 10 about half of it, so these
five codes are treated as unscreened. At codes 0 to 4 and 12 to 15 it rejects
a leak of 1.1 to 2.4 uA, that is 11 to 24% of the supply current. The leak
dies of the bench (0.25, 0.5, 1 and 2 uA at codes 0, 2, 4, 7, 8, 12 and 15)
give 3 caught at tt, all at 2 uA: code 0 by the check and the screen, and
codes 2 and 15 by the screen alone.

The figures are from the tt run above, and ss_cold and ff_hot give the same
to within 0.01 uA. The model holds the leak constant over
temperature and supply, and the tester's measurement is taken as exact.

Leaks that grow with temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A leak through a junction grows steeply with temperature. An n-well diode of
the kit grows about 390 times from 27 C to 70 C, so a leak that reaches 1 uA
at 70 C, enough to take the die out of the window, is only 3 nA at the trim
point. Neither reading can see it, and the ratio moves by less than 0.01%.
The bench therefore adds six junction-leak dies: 3 nA at 27 C doubling every
5 C, and 35 nA doubling every 8.8 C (30 times from 27 to 70 C), each at codes
0, 8 and 15. All six pass the check and the screen and leave the window at
70 C (``trim_junction_leaks_escaped = 6`` at tt). They are a known limit of
the procedure and do not fail the bench. Screening them would need a reading
with the bias off at a raised temperature, which the procedure does not have.
