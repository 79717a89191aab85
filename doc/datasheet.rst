Newlume datasheet
=================

Newlume is a 16-pixel contrast-normalising line-sensor front end for a linear image sensor that finds edges and
barcodes while always on. It is a SKY130 analog hard macro on the kit's 1.8 V devices, built as an outer-plexiform
silicon retina after Andreou and Boahen, "A 590,000 transistor 48,000 pixel, contrast sensitive, edge enhancing,
CMOS imager (silicon retina)", sections 2.4 and 3.2.

Each pixel's photocurrent drives a cone node and a horizontal-cell (HC) node. Two coupled networks of subthreshold
MOS diffusors spread the two layers sideways, and the HC layer holds a smoothed local mean. Each pixel steers a unit
current Iu by the ratio of its cone signal to that mean, so uniform light of any level gives the same output, a 2:1
edge gives the same centre-surround contrast over a hundredfold change in light, and slow illumination gradients are
removed at the focal plane. A scanner routes one pixel at a time through a cascoded mirror to the output pin.

Block diagram
-------------

::

   PH[15:0] --> ARRAY (16 pixels, cone network, HC network) --OUT[15:0]--> READOUT --> IOUT
                   ^ VR VU VG VH VT VCL HOLD                                  ^ SEL[15:0]
   DG[1:0] DH[1:0] |                                                          |
   PD ---------> BIAS (beta multiplier, start-up, power-down, replicas)     SCANNER <-- CLK RST_N PD
                                                                              +--> FRAME

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, one domain for analog and logic
   * - PH[15:0]
     - analog in
     - photodiode cathodes; the photocurrent sinks from the pin
   * - IOUT
     - analog out
     - the selected pixel's output current, sunk from the pin, pin held between 0.3 and 1.2 V
   * - PD
     - digital in
     - power-down, high = off
   * - CLK
     - digital in
     - scan clock, 10 kHz for 100 us per pixel
   * - RST_N
     - digital in
     - asynchronous reset, low = reset
   * - DG[1:0], DH[1:0]
     - digital in
     - cone and HC diffusivity codes (table below), default DG = 1 and DH = 2
   * - FRAME
     - digital out
     - high while pixel 0 is read

Operation
---------

The output of pixel j is

    out_j = Iu * r_j^k / (r_j^k + K),   r_j = x_j / y_j

where x_j is the cone conveyor current and y_j the HC leak current. Both layers are linear in their currents, so
the response scales with light and only the ratio r reaches the output. The node equations, the clamp and the
continuum form with its regularising parameter lambda = g*h/(1+beta) are written out in ``model/newlume_model.py``.

A dim pixel beside bright ones receives more feedback than its photocurrent, and its conveyor cuts off when a step
exceeds the cut-off contrast below. A clamp from the cone node to the VCL line then holds the node, and the pixel's
output falls towards zero until the light returns.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

- PD high stops the reference and pulls every bias line to its off rail (NMOS gates to VSS, PMOS gates to VDD).
  The clamp line is grounded and HOLD ties every cone node to it, so a lit photodiode is never left
  forward-biased. The scanner is held in reset with SEL and FRAME low.
- After PD falls the reference starts within a few microseconds. HOLD stays high for about 100 us, while the
  bias lines settle and VG is pre-charged from VR, and each cone node is held at the clamp level, which follows
  VR at about the 200 pA level.
- HOLD then falls and the pixel loops settle. The wake-up time row below is the last moment any output lies outside
  5% of its final value at 200 pA.
- The scanner keeps pixel 0 selected with FRAME low for 16 clocks (one blank frame, 1.6 ms at 10 kHz), so the
  first frame is read after the macro has woken.

Electrical characteristics
--------------------------

Every row holds at the three corners below, over 0 to 70 C and 1.62 to 1.98 V, with the figures of one sign-off
run, named in each generated table. The source column says what the figure was simulated on:

- extracted: the whole macro in ngspice, with the pixel array from its Magic extraction (capacitance only) and the
  bias, readout and scanner from their netlists (the scanner as synthesised sky130_fd_sc_hd cells);
- schematic: one block alone from its netlist (the bias for the codes and start-up rows, the readout alone, one
  pixel for the loop gain and the clamp share);
- model: the node-equation model with parameters from block simulations at the same corner, set beside the edge
  bench run on the extracted array;
- logic: the scanner in Icarus (RTL and gate netlist) and through the OpenROAD flow at the slow and fast Liberty
  corners with a 5% derate.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt_1v80_27c
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_1v62_0c
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_1v98_70c
     - ff
     - 1.98 V
     - 70 C
     - low

.. begin generated: electrical
..
   Generated by tools/datasheet_tables.py from the CI run of revision e482355 (.ci/run in a fresh clone, 8 min 4 s); do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Source
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
     - Status
   * - Edge contrast ratio, bright-side over dim-side edge pixel, 2:1 step at 2 nA mean
     - at least 1.3
     - ..
     - extracted
     - 1.402
     - 1.388
     - 1.394
     - met
   * - Difference of the outputs four pixels from a 0.4 to 4 nA step and from the row ends
     - at most 15
     - %
     - extracted
     - 5.215
     - 5.572
     - 4.958
     - met
   * - Variation of the edge contrast ratio over means of 200 pA, 2 nA and 20 nA
     - at most 20
     - %
     - extracted
     - 1.983
     - 2.141
     - 5.482
     - met
   * - Variation of the edge contrast ratio over means from 100 pA to 50 nA
     - at most 20
     - %
     - extracted
     - 2.205
     - 2.224
     - 7.494
     - met (stretch)
   * - Fixed-pattern noise, rms over the row as a share of its mean, uniform 1 nA, no trim
     - at most 10
     - %
     - extracted
     - worst 5.962 of 20
     - ..
     - ..
     - met
   * - Fixed-pattern noise, stretch
     - at most 5
     - %
     - extracted
     - worst 5.962 of 20
     - ..
     - ..
     - missed (stretch)
   * - Power-down release until every pixel output is within 5% of its final value, 200 pA
     - at most 500
     - us
     - extracted
     - 372.1
     - 372
     - 314
     - met
   * - Supply current in power-down, dark
     - at most 100
     - nA
     - extracted
     - 0.8847
     - 0.6826
     - 2.425
     - met
   * - Supply current, active, 20 nA mean
     - at most 10
     - uA
     - extracted
     - 1.462
     - ..
     - ..
     - met
   * - Whole macro woken from power-down and scanned: edge contrast ratio read at the output pin, 2:1 step at 2 nA mean
     - at least 1.3
     - ..
     - extracted
     - 1.397
     - ..
     - ..
     - met
   * - Scanned frame at 2 nA, 100 us per pixel: largest error of the pin current against each pixel's own output
     - at most 5
     - %
     - extracted
     - 0.1844
     - 0.2334
     - 0.2038
     - met
   * - Stability of the cone, horizontal-cell and mirror loop: overshoot of V(C) of pixel 8 after a 20% uniform light step at 2 nA
     - at most 25
     - %
     - extracted
     - 17.33
     - 20.93
     - 14.81
     - met
   * - Start-up of the self-biased current reference after a 1 ms supply ramp and after power-down release
     - at most 100
     - us
     - schematic
     - 2.986
     - 4.294
     - 2.316
     - met
   * - Model against transistors, edge contrast ratio, same corner
     - at most 10
     - %
     - model
     - 1.49
     - 2.953
     - 0.8347
     - met
   * - Scanner self-checking bench failures
     - at most 0
     - ..
     - logic
     - 0
     - ..
     - ..
     - met
   * - Scanner outputs unknown after reset
     - at most 0
     - ..
     - logic
     - 0
     - ..
     - ..
     - met
   * - Scanner worst setup slack, slow and fast corners
     - at least 0
     - ns
     - logic
     - 6.8
     - ..
     - ..
     - met
   * - Scanner worst hold slack, slow and fast corners
     - at least 0
     - ns
     - logic
     - 0.2816
     - ..
     - ..
     - met
   * - Scanner routing, DRC and antenna violations
     - at most 0
     - ..
     - logic
     - 0
     - ..
     - ..
     - met
   * - Largest error of g over the four DG codes and of h over the four DH codes against their listed values
     - at most 10
     - %
     - schematic
     - 4.184
     - 6.499
     - 5.014
     - met
   * - Phase margin of the cone, horizontal-cell and mirror loop of one pixel at 133 pA
     - at least 60
     - deg
     - schematic
     - 102.1
     - 101.6
     - 102.4
     - met
   * - Recovery of pixel 8 to 5% of its output within one scan slot after a 1 ms dark bar, at 2 nA and at 200 pA
     - at most 100
     - us
     - extracted
     - 762.2
     - 729.7
     - 671.3
     - pending
   * - Readout alone: pin current against the selected pixel's current at 0.05 and 1 nA, settled
     - at most 1
     - %
     - schematic
     - 0.4335
     - 0.3829
     - 0.534
     - met
   * - Clamp current of a pixel at 133 pA as a share of its conveyor current, settled
     - at most 1
     - %
     - schematic
     - 0.01454
     - 0.0003496
     - 0.7612
     - met
   * - V(H) - V(C) of the dim edge pixel 7, settled after wake-up at 200 pA, in thermal voltages
     - at least 4
     - UT
     - extracted
     - 4.402
     - 4.198
     - 4.749
     - met
   * - Lowest cone node voltage in power-down with 20 nA on every pixel
     - at least -0.1
     - V
     - extracted
     - -0.003297
     - -0.00384
     - -0.003135
     - met
   * - Edge ratio of a 2:1 step at 2 nA, DG = 0 and DH = 3
     - at least 1.3
     - ..
     - extracted
     - 1.505
     - ..
     - ..
     - met
   * - Edge ratio of a 2:1 step at 2 nA, DG = 3 and DH = 0
     - at least 1.3
     - ..
     - extracted
     - 1.275
     - ..
     - ..
     - pending
   * - Flat difference of a 0.4 to 4 nA step, DG = 0 and DH = 3
     - at most 15
     - %
     - extracted
     - 7.766
     - ..
     - ..
     - met
   * - Flat difference of a 0.4 to 4 nA step, DG = 3 and DH = 0
     - at most 15
     - %
     - extracted
     - 3.08
     - ..
     - ..
     - met

.. end generated: electrical

Rows still open are listed in ``signoff/pending`` with their best figure. Two are held out of reach after three
recorded attempts each: the dark-bar recovery within one scan slot, and the edge ratio at DG = 3 with DH = 0.

Model
-----

The model in ``model/newlume_model.py`` solves the node equations of the 16-pixel row with the clamp and the output
pair's ratio law. Its parameters come from block simulations that the model bench runs at each corner:

- g and h at every code from the bias block with conveyor and diffusor copies at its own levels (the codes bench);
- beta, Iu, k, K, the conveyor's source slope and drain term, and the clamp law from one pixel whose cone and HC
  nodes are forced in a grid around the bias levels;
- the output noise from a .noise run of one pixel closed on itself at 2 nA, integrated from 1 Hz to 10 kHz (one
  sample per 100 us slot). The figure is an estimate from .noise: ngspice has no noise in transient runs, and the
  photocurrent's shot noise is added through the pixel's own gain;
- fixed-pattern noise from the kit's threshold mismatch coefficients (3.356 mV um for nfet_01v8 and 5.856 mV um for
  pfet_01v8, read from the kit's model parameters), applied to each device of the row as a current gain in weak
  inversion, 20 fixed-seed rows at uniform 1 nA.

.. begin generated: model
..
   Generated by tools/datasheet_tables.py from the CI run of revision e482355 (.ci/run in a fresh clone, 8 min 4 s); do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - kappa, clamp NMOS gate coupling
     - 0.654
     - 0.681
     - 0.590
   * - source slope n of the conveyor
     - 1.245
     - 1.236
     - 1.253
   * - beta, feedback mirror gain
     - 2.038
     - 2.027
     - 2.050
   * - Iu, tail current (nA)
     - 6.44
     - 4.47
     - 9.47
   * - k, output pair exponent
     - 0.534
     - 0.520
     - 0.545
   * - K, output pair balance
     - 12.97
     - 8.10
     - 13.98
   * - conveyor drain term
     - 0.0184
     - 0.0210
     - 0.0151
   * - lambda = g h / (1 + beta), default code
     - 0.0315
     - 0.0299
     - 0.0345
   * - edge ratio, model
     - 1.381
     - 1.347
     - 1.405
   * - edge ratio, transistors (extracted array)
     - 1.402
     - 1.388
     - 1.394
   * - model against transistors (%)
     - 1.49
     - 2.95
     - 0.83
   * - flat difference, 0.4 to 4 nA step, model (%)
     - 2.87
     - 2.50
     - 3.41
   * - fixed-pattern noise at 1 nA, model, mean of 20 (%)
     - 3.83
     - 4.00
     - 3.37
   * - fixed-pattern noise at 1 nA, model, worst of 20 (%)
     - 5.05
     - 5.28
     - 4.45
   * - output noise, estimate from .noise, 1 Hz to 10 kHz (pA rms)
     - 1.38
     - 1.45
     - 1.75
   * - output noise, estimate from .noise, share of the output (%)
     - 0.294
     - 0.289
     - 0.275

.. end generated: model

The model is linear in light by construction, so it holds the edge ratio constant from 20 pA to 200 nA (records
below), except at ff 70 C under about 100 pA, where the clamp's current becomes a share of the photocurrent. The
transistors' ratio moves by 2.2 to 7.5% over 100 pA to 50 nA, most of it at ff 70 C at 100 pA (1.317, against
1.39 in the model). The model leaves out junction leakage and the devices' moderate inversion at the top of the
range, and this run does not separate their shares.

Diffusivity codes
-----------------

DG sets g, the cone layer's lateral to vertical diffusivity ratio, and DH sets h, the HC layer's. Both are set by
current ratios in the bias replicas. The values below are measured on the bias block at each corner.

.. begin generated: codes
..
   Generated by tools/datasheet_tables.py from the CI run of revision e482355 (.ci/run in a fresh clone, 8 min 4 s); do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Code
     - Diffusivity
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - DG = 0
     - g
     - 0.0502
     - 0.0484
     - 0.0525
   * - DG = 1
     - g
     - 0.0997
     - 0.0967
     - 0.1041
   * - DG = 2
     - g
     - 0.1489
     - 0.1446
     - 0.1553
   * - DG = 3
     - g
     - 0.1979
     - 0.1924
     - 0.2062
   * - DH = 0
     - h
     - 0.6910
     - 0.6759
     - 0.7294
   * - DH = 1
     - h
     - 0.8219
     - 0.8000
     - 0.8685
   * - DH = 2
     - h
     - 0.9601
     - 0.9357
     - 1.0112
   * - DH = 3
     - h
     - 1.1498
     - 1.1220
     - 1.2058

.. end generated: codes

Every code through the model at tt: the regularising parameter lambda = g h / (1 + beta), the value fitted to the
model's HC response to light on pixel 8 (``tools/regularization.py``, the exact row solution with free mu), the edge
ratio of a 2:1 step, the flat difference of a 0.4 to 4 nA step, and the cut-off contrast of the conveyor (the step
ratio at which the dim edge pixel's conveyor stops conducting without the clamp). The HC response is a mexican hat
with a negative lobe only where (g+h)^2 < 4 g h (1+beta), that is at the larger g codes and the smaller h codes,
and the default code is just overdamped. The output's response has a negative surround at every code (curve
below), because light on one pixel raises the HC mean of its neighbours.

.. begin generated: code sweep
..
   Generated by tools/datasheet_tables.py from the model records at tt (the CI run of revision e482355 (.ci/run in a fresh clone, 8 min 4 s)); do not edit by hand.

.. list-table::
   :header-rows: 1

   * - DG
     - DH
     - lambda, g h / (1+beta)
     - lambda, fitted
     - mu, fitted
     - edge ratio
     - flat (%)
     - cut-off contrast
     - edge >= 1.3, flat <= 15%
   * - 0
     - 0
     - 0.011407
     - 0.011407
     - 0.24423
     - 1.3382
     - 1.1648
     - 5.4424
     - met
   * - 0
     - 1
     - 0.013568
     - 0.013568
     - 0.2873
     - 1.3835
     - 1.9211
     - 4.9817
     - met
   * - 0
     - 2
     - 0.015851
     - 0.015851
     - 0.33282
     - 1.4275
     - 2.9269
     - 4.6323
     - met
   * - 0
     - 3
     - 0.018981
     - 0.018981
     - 0.39523
     - 1.4825
     - 4.8886
     - 4.2894
     - met
   * - 1
     - 0
     - 0.022683
     - 0.022683
     - 0.26085
     - 1.3052
     - 1.0977
     - 6.4184
     - met
   * - 1
     - 1
     - 0.026979
     - 0.026979
     - 0.30392
     - 1.344
     - 1.8574
     - 5.8224
     - met
   * - 1
     - 2
     - 0.031519
     - 0.031519
     - 0.34944
     - 1.3814
     - 2.8741
     - 5.3766
     - met
   * - 1
     - 3
     - 0.037744
     - 0.037744
     - 0.41185
     - 1.4276
     - 4.7062
     - 4.9439
     - met
   * - 2
     - 0
     - 0.033864
     - 0.033864
     - 0.27733
     - 1.279
     - 1.0487
     - 7.6583
     - missed
   * - 2
     - 1
     - 0.040279
     - 0.040279
     - 0.3204
     - 1.3131
     - 1.8173
     - 6.8663
     - met
   * - 2
     - 2
     - 0.047056
     - 0.047056
     - 0.36592
     - 1.3457
     - 2.8502
     - 6.2846
     - met
   * - 2
     - 3
     - 0.05635
     - 0.05635
     - 0.42833
     - 1.3857
     - 4.6172
     - 5.7284
     - met
   * - 3
     - 0
     - 0.045003
     - 0.045003
     - 0.29374
     - 1.2575
     - 1.0129
     - 9.3005
     - missed
   * - 3
     - 1
     - 0.053527
     - 0.053527
     - 0.33682
     - 1.2881
     - 1.7935
     - 8.2091
     - missed
   * - 3
     - 2
     - 0.062534
     - 0.062534
     - 0.38233
     - 1.3171
     - 2.8452
     - 7.4274
     - met
   * - 3
     - 3
     - 0.074885
     - 0.074885
     - 0.44475
     - 1.3525
     - 4.6451
     - 6.6947
     - met

.. end generated: code sweep

Codes whose model edge ratio falls under 1.3 at some corner are not recommended: at tt DG = 2 with DH = 0 and
DG = 3 with DH = 0 or 1, and at ss also DG = 1 with DH = 0, DG = 2 with DH = 1 and DG = 3 with DH = 2 (records in
``doc/records/``). On transistors at tt the two extreme codes read 1.505 (DG = 0, DH = 3) and 1.275 (DG = 3,
DH = 0), in the table above.

Scanner
-------

The scanner (``rtl/scanner.sv``) is a 4-bit counter on CLK with a one-hot decode to SEL[15:0] and FRAME. RST_N and
PD clear it asynchronously. After either is released, pixel 0 stays selected with FRAME low for 16 clocks, and each
frame then starts at pixel 0 with FRAME high for that pixel.

- The testbench ``tb/scanner_tb.sv`` checks SEL and FRAME twice in every clock cycle, and after every PD or RST_N
  edge, against a reference model of its own over 48,000 cycles, with PD and RST_N pulses at random points of the
  frame (fixed seed). It runs on the RTL and on the synthesised netlist with the kit's functional cell models.
- The reset test ``tb/scanner_reset_tb.sv`` starts every flop unknown in Icarus, applies reset and power-down in
  seven orders, and counts any unknown output.
- ``flow/run.sh`` takes the scanner through the kit's stock OpenROAD flow on sky130hd to a routed block of about 55
  cells in 60 um by 60 um, timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with
  a 5% derate. The kit has no 1.98 V Liberty, so the fast corner stops 30 mV short of the macro's highest supply.

Their figures are the logic rows of the table above.

Area
----

The pixel array (16 pixels, both diffusor networks and a dummy pixel at each end) is drawn by
``layout/newlume_array.py`` at a pitch of 12.9 um: 237.4 um by 41.2 um, 9778.5 um2. The routed scanner block is
60 um by 60 um. The bias and readout are not drawn yet.

Curves
------

Drawn by ``tools/datasheet_plots.py`` from the raw files of the run named in the tables and from the model records.

.. figure:: edge_profiles.png

   Outputs of the 16 pixels for a 2:1 step between pixels 7 and 8 at 0.2, 2 and 20 nA mean (sweep bench, tt).

.. figure:: edge_ratio_light.png

   Edge ratio against mean photocurrent: the model at each corner (dashed) and the extracted array (points, sweep
   and wide sweep benches).

.. figure:: wake.png

   Outputs of pixels 0, 7, 8 and 15 after PD release at 200 pA mean with a 2:1 step (wake bench, tt).

.. figure:: spatial_response.png

   Change of every output for light added on pixel 8, at four codes (model, tt).

.. figure:: array_layout.png

   The drawn pixel array.

.. figure:: scanner_layout.png

   The scanner routed by the OpenROAD flow.
