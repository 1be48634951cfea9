Crossing runs
=============

Each channel bench was run once, outside CI, at the two crossings that the
specification's ranges allow beyond the signed-off corners, first on the
schematic and then on the extracted core. The commands were
``signoff sim signoff/afe.toml BENCH --corner ff_hot --at vdd=1.62 --samples 0``
and ``... --corner ss_cold --at vdd=1.98 --samples 0``, both on 2026-12-25.
The schematic runs were made before the core was drawn. In the extracted-core
runs the core is Magic's extracted netlist and the bias blocks stay schematic.
The same commands were run once more, also on 2026-12-25, after the bias block
was drawn, so that both blocks are extracted ("blocks" below). All figures are
at mid code except in ``trim``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 70 C, 1.62 V, schematic
     - ff, 70 C, 1.62 V, extracted core
     - ff, 70 C, 1.62 V, blocks
     - ss, 0 C, 1.98 V, schematic
     - ss, 0 C, 1.98 V, extracted core
     - ss, 0 C, 1.98 V, blocks
   * - Gain at 100 Hz (``ac``)
     - 33.953 dB
     - 33.897 dB
     - 33.897 dB
     - 33.958 dB
     - 33.914 dB
     - 33.915 dB
   * - Upper corner (``ac``)
     - 15.1 kHz
     - 14.1 kHz
     - 14.2 kHz
     - 12.2 kHz
     - 11.5 kHz
     - 11.5 kHz
   * - High-pass corner (``ac``)
     - 0.281 Hz
     - 0.276 Hz
     - 0.276 Hz
     - 6.7e-5 Hz
     - 1.0e-4 Hz
     - 8.7e-5 Hz
   * - Tail VSD (``ac``)
     - 0.443 V
     - 0.440 V
     - 0.440 V
     - 0.610 V
     - 0.608 V
     - 0.606 V
   * - Input noise (``noise``)
     - 5.06 uVrms
     - 5.04 uVrms
     - 5.04 uVrms
     - 3.92 uVrms
     - 3.97 uVrms
     - 3.97 uVrms
   * - Loop phase margin (``loop``)
     - 89.1 deg
     - 89.3 deg
     - 89.3 deg
     - 89.7 deg
     - 89.8 deg
     - 89.8 deg
   * - Servo phase margin (``servo``)
     - 75.7 deg
     - 74.7 deg
     - 74.6 deg
     - 76.4 deg
     - 75.4 deg
     - 75.0 deg
   * - Trimmed op-amp current (``trim``, code 4 and 12)
     - 9.59 uA
     - 9.59 uA
     - 9.59 uA
     - 10.26 uA
     - 10.25 uA
     - 10.26 uA
   * - CMRR at 50 Hz, nominal (``trim``)
     - 77.1 dB
     - 78.9 dB
     - 79.1 dB
     - 86.9 dB
     - 76.1 dB
     - 76.1 dB
   * - Transient gain (``channel``)
     - 33.952 dB
     - 33.894 dB
     - 33.894 dB
     - 33.958 dB
     - 33.914 dB
     - 33.915 dB

The start-up bench settled 12.9 us after a 1 us ramp at ff, 70 C and 1.62 V
and 12.0 us at ss, 0 C and 1.98 V on the extracted-core runs (12.7 us and 11.9 us
on the schematic, 13.5 us and 12.5 us with both blocks extracted), and within
the ramp for a 1 ms ramp at every run. The servo margin is 1 degree lower in the
extracted-core runs because the wire estimates of the bias blocks were added
between the two sets of runs. The trim code at the crossings is 4 and 12 in
every run. Nothing stopped working at a crossing, so no crossing row was added.
