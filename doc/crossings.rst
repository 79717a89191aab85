Crossings
=========

Before the corners were counted as closed we ran each block's shortest bench once at the crossings of the
specification's ranges that the three signed-off corners do not cover. The crossings are corners of
``signoff/crossings/newlume_crossings.toml``, and ``make crossings`` runs every bench below at each of them with
``signoff sim``. It is not part of CI.

Every figure here is from one run of ``make crossings`` on 2026-12-21, on the circuits and benches of revision
a4ff3ac (the smaller cone capacitor, the new bias sequence and the screened hold line, default code DG = 2 and
DH = 2), with the array and the bias simulated from their extractions and the readout and scanner from their
netlists. Each line was read from ``build/crossings/BENCH.log`` of that run. The run took about 48 minutes on
8 cores, most of it the readout bench, while a CI run shared the machine.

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
     - 1.515
     - 1.535
     - 1.519
     - 1.520
     - 1.513
     - 1.517
   * - ``step``, overshoot % (at most 25)
     - 23.7
     - 19.7
     - 21.3
     - 21.1
     - 23.4
     - 19.8
   * - ``step``, phase margin deg (at least 60)
     - 98.6
     - 99.6
     - 99.2
     - 99.1
     - 98.6
     - 99.4
   * - ``step``, clamp share % (at most 1)
     - 0.00036
     - 0.62
     - 0.013
     - 0.015
     - 0.00041
     - 0.6
   * - ``step``, cone pole us (at most 220)
     - 189
     - 207
     - 209
     - 208
     - 189
     - 211
   * - ``step``, cone pole over tau_M (at least 7.6)
     - 8.72
     - 8.52
     - 8.77
     - 8.73
     - 8.69
     - 8.60
   * - ``step``, tau_H over tau_M (at most 0.65)
     - 0.647
     - 0.604
     - 0.613
     - 0.623
     - 0.653
     - 0.579
   * - ``codes``, largest g or h error % (at most 10)
     - 3.06
     - 5.29
     - 0.96
     - 0.52
     - 2.82
     - 5.03
   * - ``startup``, reference start-up us (at most 100)
     - 5.26
     - 4.31
     - 3.86
     - 3.62
     - 5.12
     - 3.17
   * - ``startup``, Iref nA
     - 184
     - 212
     - 175
     - 235
     - 217
     - 194
   * - ``readout``, gain error % (at most 1)
     - 0.20
     - 0.40
     - 0.30
     - 0.43
     - 0.25
     - 0.43
   * - ``readout``, slot error % (at most 5)
     - 0.076
     - 0.207
     - 0.090
     - 0.099
     - 0.078
     - 0.216
   * - ``readout``, 0.24 nA slot settling us
     - 0.9
     - 8.4
     - 7.2
     - 7.2
     - 0.9
     - 1.6
   * - ``sleep``, power-down current nA (at most 100)
     - 0.76
     - 1.72
     - 0.98
     - 0.98
     - 0.76
     - 2.56

Every row of the specification and of the macro's configuration that these benches hold was met at every
crossing, except the project row ``loop_hc_pole_share`` (tau_H at most 0.65 tau_M, judged at the three signed-off
corners): at ss with low resistors it reads 0.653, and at ss with typical resistors 0.647. The overshoot and
phase-margin rows that the ratio stands for hold there (23.4% and 98.6 degrees). A mirror large enough to bring the
ratio under 0.65 there would, by the loop's own rule of about 20 points of overshoot per e-fold of tau_C / tau_M,
add about a point of overshoot at ss, where it reads 23.9% (an estimate, not run). The miss is listed in
``signoff/pending`` under the crossings configuration. The default code's edge ratio, which missed 1.45 at ss with low resistors before the pixel change,
now reads 1.513 there. Two more figures are worth a note.

- The readout is simulated here from its netlist, which carries no wire estimates since the drawn readout became
  its LVS reference, so its 0.24 nA slot settles faster than on the drawn readout (22.5 to 24.3 us at the
  signed-off corners).
- The clamp share is largest at ff with either supply (0.60 to 0.62%), as at the signed-off ff corner (0.72%).

Not run at the crossings: the wake, bar, scan, active, fpn and sweep benches, which are the longer whole-macro runs.
