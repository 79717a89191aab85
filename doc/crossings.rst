Crossings
=========

Before the corners were counted as closed we ran each block's shortest bench once at the crossings of the
specification's ranges that the three signed-off corners do not cover. The crossings are corners of
``signoff/crossings/newlume_crossings.toml``, and ``make crossings`` runs every bench below at each of them with
``signoff sim`` (about 3 minutes on 8 cores). It is not part of CI.

Every figure here is from one run of ``make crossings`` on 2026-12-20, on the circuits and benches of revision
e482355 (after the pixel tail current was doubled), with the array simulated from its extraction and the bias,
readout and scanner from their netlists. Each line was read from ``build/crossings/BENCH.log`` of that run.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_1v62_0c_nominal_rc``
     - ss
     - 1.62 V
     - 0 C
     - typical
   * - ``ff_1v62_70c``
     - ff
     - 1.62 V
     - 70 C
     - typical
   * - ``tt_1v80_27c_high_rc``
     - tt
     - 1.80 V
     - 27 C
     - high
   * - ``tt_1v80_27c_low_rc``
     - tt
     - 1.80 V
     - 27 C
     - low
   * - ``ss_1v62_0c_low_rc``
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ``ff_1v98_70c_high_rc``
     - ff
     - 1.98 V
     - 70 C
     - high

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit)
     - ss 0 C typ RC
     - ff 1.62 V 70 C
     - tt high RC
     - tt low RC
     - ss low RC
     - ff high RC
   * - ``edge``, ratio (at least 1.3)
     - 1.385
     - 1.416
     - 1.404
     - 1.400
     - 1.381
     - 1.397
   * - ``step``, overshoot % (at most 25)
     - 20.6
     - 15.2
     - 17.5
     - 17.1
     - 20.3
     - 15.1
   * - ``step``, phase margin deg (at least 60)
     - 101.5
     - 102.4
     - 102.1
     - 102.0
     - 101.5
     - 102.5
   * - ``step``, clamp share % (at most 1)
     - 0.0004
     - 0.66
     - 0.013
     - 0.016
     - 0.0004
     - 0.64
   * - ``step``, fitted slow and fast poles, us
     - 301, 33
     - 331, 34
     - 333, 35
     - 332, 35
     - 300, 33
     - 339, 34
   * - ``codes``, largest g or h error % (at most 10)
     - 6.41
     - 4.40
     - 4.36
     - 3.96
     - 6.35
     - 4.28
   * - ``startup``, reference start-up us (at most 100)
     - 4.16
     - 3.43
     - 3.11
     - 2.91
     - 4.08
     - 2.53
   * - ``startup``, Iref nA
     - 184
     - 212
     - 175
     - 235
     - 217
     - 194
   * - ``readout``, gain error % (at most 1)
     - 0.38
     - 0.53
     - 0.43
     - 0.43
     - 0.38
     - 0.53
   * - ``sleep``, power-down current nA (at most 100)
     - 0.68
     - 1.61
     - 0.88
     - 0.88
     - 0.68
     - 2.43

Every row that these benches hold was met at every crossing, so no crossing became a row of its own. Two figures
are worth a note.

- The edge ratio is lowest at ss with typical or low resistors (1.385 and 1.381), close to the 1.388 of the
  signed-off ss corner and well above the 1.3 of the specification.
- The readout bench alone also prints a slot error of 3.3 to 7.2% and a settling time of 89 to 100 us for its own
  steps between bench currents. These are not rows, and the scanned frame of the whole macro (row ``scan_error``) is
  within 0.18 to 0.23% at the signed-off corners. The readout's settling budget at 0.24 nA is listed as missed in
  ``signoff/pending``.

Not run at the crossings: the wake, bar, scan, active, fpn and sweep benches, which are the longer whole-macro runs.
