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
     - cone and HC diffusivity codes (table below), default DG = 2 and DH = 2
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

The wake bench releases PD at 0.2 ms with a 2:1 edge at 200 pA mean. The first table gives, at each corner, the
wake-up time, the time until every bias line lies inside its band (VR and VU within 0.5 mV of their final values,
VG, VH and VCL within 5 mV), the headroom of the dim edge pixel's conveyor and each line's error at HOLD release.

.. begin generated: wake-up
.. end generated: wake-up

The same bench over fixed-seed mismatch samples at tt:

.. begin generated: wake-up over mismatch
.. end generated: wake-up over mismatch

The pixel loop (cone node, HC node and feedback mirror) of one pixel at 133 pA, the dim edge pixel's level, from the
step bench: three real poles fitted to the AC loop gain, with the mirror and HC nodes' time constants from the
operating point.

.. begin generated: loop
.. end generated: loop

Electrical characteristics
--------------------------

The table gives every row of the macro at the three corners below, which span 0 to 70 C and 1.62 to 1.98 V, with
the figures of one sign-off run named in each generated table. Its status column marks the rows that are still
open. The source column says what the figure was simulated on:

- extracted: the whole macro in ngspice, with the pixel array and the bias from their Magic extractions
  (capacitance only) and the readout and scanner from their netlists (the scanner as synthesised sky130_fd_sc_hd
  cells). The readout stays a netlist here because its steering devices are where each pixel's output is read;
- bias extracted: the bias alone from its extraction (the codes and start-up rows);
- schematic: the readout alone or one pixel from its netlist, with the extracted bias;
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
   Generated by tools/datasheet_tables.py from the CI run of revision dee452f (.ci/run in a fresh clone, 28 min 38 s); do not edit by hand.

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
     - 1.476
     - 1.454
     - 1.468
     - met
   * - Difference of the outputs four pixels from a 0.4 to 4 nA step and from the row ends
     - at most 15
     - %
     - extracted
     - 10.11
     - 10.48
     - 9.384
     - met
   * - Variation of the edge contrast ratio over means of 200 pA, 2 nA and 20 nA
     - at most 20
     - %
     - extracted
     - 0.808
     - 0.935
     - 5.134
     - met
   * - Variation of the edge contrast ratio over means from 100 pA to 50 nA
     - at most 20
     - %
     - extracted
     - 2.074
     - 1.531
     - 7.976
     - met (stretch)
   * - Fixed-pattern noise, rms over the row as a share of its mean, uniform 1 nA, no trim
     - at most 10
     - %
     - extracted
     - worst 6.084 of 20
     - ..
     - ..
     - met
   * - Fixed-pattern noise, stretch
     - at most 5
     - %
     - extracted
     - worst 6.084 of 20
     - ..
     - ..
     - missed (stretch)
   * - Power-down release until every pixel output is within 5% of its final value, 200 pA
     - at most 500
     - us
     - extracted
     - 493
     - 458.4
     - 408.7
     - met
   * - Supply current in power-down, dark
     - at most 100
     - nA
     - extracted
     - 0.8857
     - 0.6833
     - 2.426
     - met
   * - Supply current, active, 20 nA mean
     - at most 10
     - uA
     - extracted
     - 1.43
     - ..
     - ..
     - met
   * - Whole macro woken from power-down and scanned: edge contrast ratio read at the output pin, 2:1 step at 2 nA mean
     - at least 1.3
     - ..
     - extracted
     - 1.474
     - ..
     - ..
     - met
   * - Scanned frame at 2 nA, 100 us per pixel: largest error of the pin current against each pixel's own output
     - at most 5
     - %
     - extracted
     - 0.1785
     - 0.05778
     - 0.2335
     - met
   * - Stability of the cone, horizontal-cell and mirror loop: overshoot of V(C) of pixel 8 after a 20% uniform light step at 2 nA
     - at most 25
     - %
     - extracted
     - 17.66
     - 21.17
     - 15.16
     - met
   * - Start-up of the self-biased current reference after a 1 ms supply ramp and after power-down release
     - at most 100
     - us
     - bias extracted
     - 3.428
     - 4.92
     - 2.632
     - met
   * - Model against transistors, edge contrast ratio, same corner
     - at most 10
     - %
     - model
     - 2.001
     - 0.2085
     - 4.669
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
     - bias extracted
     - 0.7067
     - 3.271
     - 5.254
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
     - 875.8
     - 836.3
     - 776.9
     - pending
   * - Readout alone: pin current against the selected pixel's current at 0.05 and 1 nA, settled
     - at most 1
     - %
     - schematic
     - 0.357
     - 0.1699
     - 0.2361
     - met
   * - Clamp current of a pixel at 133 pA as a share of its conveyor current, settled
     - at most 1
     - %
     - schematic
     - 0.01455
     - 0.0003502
     - 0.7618
     - met
   * - V(H) - V(C) of the dim edge pixel 7, settled after wake-up at 200 pA, in thermal voltages
     - at least 4
     - UT
     - extracted
     - 4.408
     - 4.205
     - 4.772
     - met
   * - Lowest cone node voltage in power-down with 20 nA on every pixel
     - at least -0.1
     - V
     - extracted
     - -0.003297
     - -0.00384
     - -0.003135
     - met
   * - Edge ratio of a 2:1 step at 2 nA at the default code, extracted array, with the margin that the code table keeps over the other codes
     - at least 1.45
     - ..
     - extracted
     - 1.476
     - 1.454
     - 1.468
     - met
   * - Edge ratio of a 2:1 step at 2 nA, DG = 0 and DH = 3
     - at least 1.3
     - ..
     - extracted
     - 1.619
     - 1.59
     - 1.607
     - met
   * - Edge ratio of a 2:1 step at 2 nA, DG = 3 and DH = 0, the code with the lowest edge ratio
     - at least 1.3
     - ..
     - extracted
     - 1.4
     - 1.384
     - 1.393
     - met
   * - Flat difference of a 0.4 to 4 nA step, DG = 0 and DH = 3, the code with the largest flat difference
     - at most 15
     - %
     - extracted
     - 11.99
     - 12.28
     - 11.16
     - met
   * - Flat difference of a 0.4 to 4 nA step, DG = 3 and DH = 0
     - at most 15
     - %
     - extracted
     - 6.829
     - 7.256
     - 6.367
     - met

.. end generated: electrical

Rows still open are listed in ``signoff/pending`` with their best figure. One is held out of reach after three
recorded attempts: the dark-bar recovery within one scan slot.

Drawn blocks
~~~~~~~~~~~~

The array, the bias and the readout are each drawn by a klayout.db script and signed off in a configuration of
their own: zero DRC errors in KLayout and Magic, an LVS match, and one row on the block's own extraction. The array
and the bias are simulated from their extractions in the macro's rows above as well.

.. begin generated: drawn blocks
..
   Generated by tools/datasheet_tables.py from the CI run of revision dee452f (.ci/run in a fresh clone, 28 min 38 s); do not edit by hand.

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
   * - Edge contrast ratio of the extracted array, bright-side over dim-side edge pixel, 2:1 step at 2 nA mean
     - at least 1.3
     - ..
     - extracted
     - 1.475
     - 1.453
     - 1.468
     - met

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
   * - Start-up of the extracted bias block's reference after a 1 ms supply ramp and after power-down release
     - at most 100
     - us
     - extracted
     - 3.428
     - 4.92
     - 2.632
     - met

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
   * - Extracted readout with the bias block, pin at 0.9 V through 10 kOhm, inputs at the outputs of the 2:1 frame at 2 nA in scan order: largest error of the pin current at the end of each 100 us slot against the selected input
     - at most 5
     - %
     - extracted
     - 0.0706
     - 0.06446
     - 0.03026
     - met

.. end generated: drawn blocks

Readout
~~~~~~~

The readout's rows are judged with VCAS from the bias block. Its bench feeds the outputs of the 2:1 frame at 2 nA
in scan order, one 100 us slot each. The pin settles within 5% of its final value after a select edge in the
times below, each slot following one at 0.36 nA (drawn readout, extracted). A pixel whose conveyor has cut off
carries a few picoamperes, does not settle within a slot, and reads as dark.

.. begin generated: readout settling
..
   Generated by tools/datasheet_tables.py from the CI run of revision dee452f (.ci/run in a fresh clone, 28 min 38 s); do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Slot current (nA)
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - 0.05
     - 188.7
     - 176.9
     - 206.6
   * - 0.10
     - 97.3
     - 89.7
     - 111.0
   * - 0.24
     - 31.7
     - 29.3
     - 35.0
   * - 0.50
     - 12.9
     - 12.1
     - 15.8
   * - 1.00
     - 12.9
     - 11.9
     - 14.8

.. end generated: readout settling

The mismatch of the 1:1 mirror is a gain common to every pixel, which cancels in every ratio. Over 20 fixed-seed
mismatch samples at tt (``signoff sim signoff/newlume.toml readout --corner tt_1v80_27c --samples 20`` on the
circuits of revision dee452f, readout from its netlist) the pin's gain against the selected input at 1 nA was off
by +0.49% on average with a standard deviation of 6.76% (-14.2 to +15.6%), and at 0.05 nA by +0.85% and 7.18%.
The frame's slot error follows that gain, up to 16% in the worst sample, so a system that needs absolute
currents calibrates the gain once.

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
   Generated by tools/datasheet_tables.py from the CI run of revision dee452f (.ci/run in a fresh clone, 28 min 38 s); do not edit by hand.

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
     - 1.243
     - 1.234
     - 1.250
   * - beta, feedback mirror gain
     - 2.038
     - 2.027
     - 2.050
   * - Iu, tail current (nA)
     - 6.44
     - 4.47
     - 9.47
   * - k, output pair exponent
     - 0.533
     - 0.519
     - 0.543
   * - K, output pair balance
     - 12.38
     - 7.75
     - 13.32
   * - conveyor drain term
     - 0.0167
     - 0.0192
     - 0.0137
   * - lambda = g h / (1 + beta), default code
     - 0.0256
     - 0.0244
     - 0.0277
   * - edge ratio, model
     - 1.506
     - 1.457
     - 1.537
   * - edge ratio, transistors (extracted array)
     - 1.476
     - 1.454
     - 1.468
   * - model against transistors (%)
     - 2.00
     - 0.21
     - 4.67
   * - flat difference, 0.4 to 4 nA step, model (%)
     - 7.02
     - 6.04
     - 8.27
   * - fixed-pattern noise at 1 nA, model, mean of 20 (%)
     - 3.95
     - 4.11
     - 3.48
   * - fixed-pattern noise at 1 nA, model, worst of 20 (%)
     - 5.16
     - 5.37
     - 4.56
   * - output noise, estimate from .noise, 1 Hz to 10 kHz (pA rms)
     - 1.42
     - 1.49
     - 1.81
   * - output noise, estimate from .noise, share of the output (%)
     - 0.291
     - 0.286
     - 0.272

.. end generated: model

The model is linear in light by construction, so it holds the edge ratio constant from 20 pA to 200 nA (records
below), except at ff 70 C under about 100 pA, where the clamp's current becomes a share of the photocurrent. The
transistors' ratio moves by 1.5 to 8.0% over 100 pA to 50 nA, most of it at ff 70 C at 100 pA (1.376, against
1.51 in the model). The model leaves out junction leakage and the devices' moderate inversion at the top of the
range, and this run does not separate their shares.

Diffusivity codes
-----------------

DG sets g, the cone layer's lateral to vertical diffusivity ratio, and DH sets h, the HC layer's. Both are set by
current ratios in the bias replicas. The values below are measured on the bias block at each corner.

.. begin generated: codes
..
   Generated by tools/datasheet_tables.py from the CI run of revision dee452f (.ci/run in a fresh clone, 28 min 38 s); do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Code
     - Diffusivity
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - DG = 0
     - g
     - 0.0200
     - 0.0194
     - 0.0207
   * - DG = 1
     - g
     - 0.0600
     - 0.0584
     - 0.0623
   * - DG = 2
     - g
     - 0.0996
     - 0.0970
     - 0.1035
   * - DG = 3
     - g
     - 0.1390
     - 0.1354
     - 0.1445
   * - DH = 0
     - h
     - 1.1010
     - 1.0715
     - 1.1578
   * - DH = 1
     - h
     - 1.1985
     - 1.1678
     - 1.2571
   * - DH = 2
     - h
     - 1.2970
     - 1.2653
     - 1.3572
   * - DH = 3
     - h
     - 1.3965
     - 1.3639
     - 1.4579

.. end generated: codes

Every code through the model at tt: the regularising parameter lambda = g h / (1 + beta), the value fitted to the
model's HC response to light on pixel 8 (``tools/regularization.py``, the exact row solution with free mu), the edge
ratio of a 2:1 step, the flat difference of a 0.4 to 4 nA step, and the cut-off contrast of the conveyor (the step
ratio at which the dim edge pixel's conveyor stops conducting without the clamp). The HC response is a mexican hat
with a negative lobe only where (g+h)^2 < 4 g h (1+beta), that is at DG = 3 with DH of 0 to 2, and the default
code is overdamped. The output's response has a negative surround at every code (curve
below), because light on one pixel raises the HC mean of its neighbours.

.. begin generated: code sweep
..
   Generated by tools/datasheet_tables.py from the model records at tt (the CI run of revision dee452f (.ci/run in a fresh clone, 28 min 38 s)); do not edit by hand.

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
     - 0.0072528
     - 0.0072527
     - 0.36906
     - 1.5073
     - 4.367
     - 4.0026
     - met
   * - 0
     - 1
     - 0.0078948
     - 0.0078947
     - 0.40114
     - 1.5378
     - 5.6869
     - 3.8733
     - met
   * - 0
     - 2
     - 0.0085436
     - 0.0085436
     - 0.43356
     - 1.5672
     - 7.1551
     - 3.7618
     - met
   * - 0
     - 3
     - 0.009199
     - 0.009199
     - 0.4663
     - 1.5958
     - 8.7706
     - 3.6647
     - met
   * - 1
     - 0
     - 0.021744
     - 0.021744
     - 0.38245
     - 1.4551
     - 4.1941
     - 4.4807
     - met
   * - 1
     - 1
     - 0.023669
     - 0.023669
     - 0.41452
     - 1.4808
     - 5.5321
     - 4.3268
     - met
   * - 1
     - 2
     - 0.025614
     - 0.025614
     - 0.44694
     - 1.5056
     - 7.0216
     - 4.1945
     - met
   * - 1
     - 3
     - 0.027579
     - 0.027579
     - 0.47968
     - 1.5294
     - 8.6606
     - 4.0795
     - met
   * - 2
     - 0
     - 0.03609
     - 0.03609
     - 0.39569
     - 1.4144
     - 4.1134
     - 5.0255
     - met
   * - 2
     - 1
     - 0.039284
     - 0.039284
     - 0.42777
     - 1.4368
     - 5.3975
     - 4.8409
     - met
   * - 2
     - 2
     - 0.042513
     - 0.042513
     - 0.46019
     - 1.4582
     - 6.9023
     - 4.6827
     - met
   * - 2
     - 3
     - 0.045774
     - 0.045774
     - 0.49293
     - 1.4786
     - 8.5582
     - 4.5455
     - met
   * - 3
     - 0
     - 0.050373
     - 0.050373
     - 0.40888
     - 1.3815
     - 4.1099
     - 5.6584
     - met
   * - 3
     - 1
     - 0.054832
     - 0.054832
     - 0.44096
     - 1.4013
     - 5.2807
     - 5.4344
     - met
   * - 3
     - 2
     - 0.059338
     - 0.059338
     - 0.47338
     - 1.4202
     - 6.7968
     - 5.2432
     - met
   * - 3
     - 3
     - 0.06389
     - 0.06389
     - 0.50612
     - 1.4383
     - 8.4648
     - 5.0781
     - met

.. end generated: code sweep

The table was chosen on the model so that every code keeps an edge ratio of at least 1.33 and a flat difference of
at most 12% at every corner in the records (``doc/records/``), with the span of lambda as wide as that allows
(about 8.8 times). The lowest edge ratio is at DG = 3 with DH = 0 and the largest flat difference at DG = 0 with
DH = 3; both codes are also run on transistors at every corner (the extreme-code rows of the electrical table).
The default code DG = 2, DH = 2 sits where the edge ratio of 1.45 on the extracted array and the wake-up row meet:
a code with a higher edge ratio leaves the dim edge pixel less conveyor current and wakes later, at about 1.5 us
per 0.001 of edge ratio at tt.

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
- ``flow/run.sh`` takes the scanner through the kit's stock OpenROAD flow on sky130hd to a routed block of 64
  logic cells (5 flops, 33 gates, 3 inverters, 4 clock buffers and 19 buffers from timing repair) and 30 tap cells
  in 60 um by 60 um (the flow bench of the run named in the tables), timed at the slow (ss, 100 C, 1.60 V) and
  fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate. The kit has no 1.98 V Liberty, so the fast corner stops 30 mV short of the macro's highest supply.

Their figures are the logic rows of the electrical table.

Area
----

Area is reported only. The pixel array (16 pixels, both diffusor networks and a dummy pixel at each end) is drawn
by ``layout/newlume_array.py`` at a pitch of 12.9 um, 237.4 um by 41.2 um. The bias (``layout/bias.py``) is
123.5 um by 136.0 um, almost three times its 6,000 um2 budget, because every replica is drawn as its own copy of
the pixel device with its own gate contact and tap distance (257 copies, about 5,600 um2). The readout
(``layout/readout.py``) is a 211 um by 6.9 um strip whose 16 steering slices sit on the array's pitch. The routed
scanner block is 60 um by 60 um. The macro is not assembled yet.

.. begin generated: area
..
   Generated by tools/datasheet_tables.py from the CI run of revision dee452f (.ci/run in a fresh clone, 28 min 38 s); do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
   * - newlume_array
     - 9778.5
   * - bias
     - 16792.3
   * - readout
     - 1451.9

.. end generated: area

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

.. figure:: bias_layout.png

   The drawn bias block: the beta multiplier's common-centroid pair and resistor strips, and the replica rows.

.. figure:: readout_layout.png

   The drawn readout: 16 steering slices on the array's pitch, the dump pair beside them, and the mirror and
   cascodes at the right end.

.. figure:: scanner_layout.png

   The scanner routed by the OpenROAD flow.
