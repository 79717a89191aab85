Crossings
=========

Before the corners were counted as closed we ran each block's shortest bench once at the crossings of the
specification's ranges that the three signed-off corners do not cover. The crossings are corners of
``signoff/crossings/newlume_crossings.toml``, and ``make crossings`` runs every bench below at each of them with
``signoff sim`` (about 3 minutes on 8 cores). It is not part of CI.

Every figure here is from one run of ``make crossings`` on 2026-12-20, on the sources of the revision that adds this
file, with the array simulated from its extraction and the bias, readout and scanner from their netlists. Each line
was read from ``build/crossings/BENCH.log`` of that run.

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
     - 1.399
     - 1.423
     - 1.410
     - 1.409
     - 1.398
     - 1.403
   * - ``step``, overshoot % (at most 25)
     - 20.0
     - 14.8
     - 17.1
     - 16.7
     - 19.7
     - 14.6
   * - ``step``, phase margin deg (at least 60)
     - 101.6
     - 102.5
     - 102.2
     - 102.1
     - 101.6
     - 102.6
   * - ``step``, clamp share % (at most 1)
     - 0.0004
     - 0.66
     - 0.013
     - 0.016
     - 0.0004
     - 0.64
   * - ``step``, fitted slow and fast poles, us
     - 302, 33
     - 332, 34
     - 334, 34
     - 333, 34
     - 301, 33
     - 340, 33
   * - ``codes``, largest g or h error % (at most 10)
     - 6.41
     - 4.40
     - 4.36
     - 3.96
     - 6.35
     - 4.28
   * - ``startup``, reference start-up us (at most 100)
     - 4.09
     - 3.32
     - 3.01
     - 2.83
     - 3.98
     - 2.43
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
     - 0.66
     - 1.56
     - 0.86
     - 0.86
     - 0.66
     - 2.38

Every row that these benches hold was met at every crossing, so no crossing became a row of its own. Two figures
are worth a note.

- The edge ratio is lowest at ss with typical or low resistors (1.398 and 1.399), a little under the 1.4 that we hold
  at the signed-off corners on the schematic, and well above the 1.3 of the specification.
- The readout bench alone also prints a slot error of 3.3 to 7.2% and a settling time of 89 to 100 us for its own
  steps between bench currents. These are not rows, and the scanned frame of the whole macro (row ``scan_error``) is
  within 0.6 to 1.1% at the signed-off corners. The readout's settling budget is listed as missed in
  ``signoff/pending``.

Not run at the crossings: the wake, bar, scan, active, fpn and sweep benches, which are the longer whole-macro runs.
