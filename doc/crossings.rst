Crossings
=========

Before the corners were counted as closed we ran each block's shortest bench once at the crossings of the
specification's ranges that the three signed-off corners do not cover. The crossings are corners of
``signoff/crossings/newlume_crossings.toml``, and ``make crossings`` runs every bench below at each of them with
``signoff sim`` (about 3 minutes on 8 cores). It is not part of CI.

Every figure here is from one run of ``make crossings`` on 2026-12-21, on the circuits and benches of revision
dee452f (the present code table, default code DG = 2 and DH = 2), with the array and the bias simulated from their
extractions and the readout and scanner from their netlists. Each line was read from ``build/crossings/BENCH.log``
of that run.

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
     - 1.451
     - 1.492
     - 1.478
     - 1.474
     - 1.447
     - 1.471
   * - ``step``, overshoot % (at most 25)
     - 20.9
     - 15.5
     - 17.9
     - 17.5
     - 20.6
     - 15.4
   * - ``step``, phase margin deg (at least 60)
     - 101.5
     - 102.4
     - 102.1
     - 102.0
     - 101.5
     - 102.5
   * - ``step``, clamp share % (at most 1)
     - 0.00039
     - 0.66
     - 0.013
     - 0.016
     - 0.00044
     - 0.64
   * - ``step``, fitted slow and fast poles, us
     - 301, 33
     - 331, 34
     - 333, 35
     - 331, 35
     - 300, 33
     - 339, 34
   * - ``codes``, largest g or h error % (at most 10)
     - 3.02
     - 5.04
     - 0.93
     - 0.44
     - 2.83
     - 4.77
   * - ``startup``, reference start-up us (at most 100)
     - 4.83
     - 3.88
     - 3.52
     - 3.28
     - 4.68
     - 2.87
   * - ``startup``, Iref nA
     - 184
     - 212
     - 175
     - 235
     - 217
     - 194
   * - ``readout``, gain error % (at most 1)
     - 0.20
     - 0.39
     - 0.30
     - 0.43
     - 0.25
     - 0.42
   * - ``readout``, slot error % (at most 5)
     - 0.064
     - 0.038
     - 0.070
     - 0.070
     - 0.065
     - 0.035
   * - ``readout``, 0.24 nA slot settling us
     - 15.6
     - 22.2
     - 19.2
     - 19.2
     - 15.6
     - 21.1
   * - ``sleep``, power-down current nA (at most 100)
     - 0.68
     - 1.61
     - 0.89
     - 0.89
     - 0.68
     - 2.43

Every row of the specification and of the macro's configuration that these benches hold was met at every
crossing, except the project row ``default_code_edge`` (the default code's edge ratio of at least 1.45, judged at
the three signed-off corners): at ss with low resistors it reads 1.447, and at ss with typical resistors 1.451.
The specification's edge row (1.3) holds there with room. This miss is listed in ``signoff/pending`` under the
crossings configuration. Two more figures are worth a note.

- The readout is simulated here from its netlist, which carries no wire estimates since the drawn readout became
  its LVS reference, so its 0.24 nA slot settles faster than on the drawn readout (29.3 to 35.0 us at the
  signed-off corners).
- The clamp share is largest at ff with either supply (0.64 to 0.66%), as at the signed-off ff corner.

Not run at the crossings: the wake, bar, scan, active, fpn and sweep benches, which are the longer whole-macro runs.
