Crossing runs
=============

Each channel bench was run once, outside CI, at the two crossings that the
specification's ranges allow beyond the signed-off corners. The commands were
``signoff sim signoff/afe.toml BENCH --corner ff_hot --at vdd=1.62 --samples 0``
and ``... --corner ss_cold --at vdd=1.98 --samples 0`` on 2026-12-25. All
figures are from the schematic, at mid code except in ``trim``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 70 C, 1.62 V
     - ss, 0 C, 1.98 V
   * - Gain at 100 Hz (``ac``)
     - 33.953 dB
     - 33.958 dB
   * - Upper corner (``ac``)
     - 15.1 kHz
     - 12.2 kHz
   * - High-pass corner (``ac``)
     - 0.281 Hz
     - 6.7e-5 Hz
   * - Tail VSD (``ac``)
     - 0.443 V
     - 0.610 V
   * - Input noise (``noise``)
     - 5.06 uVrms
     - 3.92 uVrms
   * - Loop phase margin (``loop``)
     - 89.1 deg
     - 89.7 deg
   * - Servo phase margin (``servo``)
     - 75.7 deg
     - 76.4 deg
   * - Trimmed op-amp current (``trim``, code 4 and 12)
     - 9.59 uA
     - 10.26 uA
   * - CMRR at 50 Hz, nominal (``trim``)
     - 77.1 dB
     - 86.9 dB
   * - Transient gain (``channel``)
     - 33.952 dB
     - 33.958 dB

The start-up bench settled 12.7 us after a 1 us ramp at ff, 70 C and 1.62 V
and 11.9 us at ss, 0 C and 1.98 V, and within the ramp for a 1 ms ramp at
both. Nothing stopped working at a crossing, so no crossing row was added.
