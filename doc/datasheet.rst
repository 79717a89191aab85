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

   PH0..PH15 -> ARRAY (16 pixels, cone network, HC network) --OUT[15:0]--> READOUT --> IOUT
                   ^ VR VU VG VH VT VCL HOLD                                  ^ SEL[15:0]
   DG0 DG1 DH0 DH1 |                                                          |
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
   * - PH0 to PH15
     - analog in
     - photodiode cathodes of pixels 0 to 15; the photocurrent sinks from the pin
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
   * - DG0, DG1, DH0, DH1
     - digital in
     - cone and HC diffusivity codes (table below, DG1 and DH1 the high bits), default DG = 2 and DH = 2
   * - FRAME
     - digital out
     - high while pixel 0 is read
   * - CL, HL
     - analog
     - cone and HC nodes of pixel 0, joined to CR and HR of the macro on the left when macros abut, and left open at a row end
   * - CR, HR
     - analog
     - cone and HC nodes of pixel 15 through one more diffusor each (gates VG and VH), joined to CL and HL of the macro on the right, and left open at a row end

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
- After PD falls the reference starts within a few microseconds. A WAKE pulse of 24 to 40 us boosts the
  reference legs of the bias lines and ties VG to VR, so every line passes its level and settles from above on its
  own replicas. HOLD stays high for 47 to 80 us (ff to ss) while the lines settle, and each cone node is held at
  the clamp level, which a buffer drives from followers of VR at about the 200 pA level.
- HOLD then falls and the pixel loops settle. The wake-up time row below is the last moment any output lies outside
  5% of its final value at 200 pA.
- The scanner keeps pixel 0 selected with FRAME low for 16 clocks (one blank frame, 1.6 ms at 10 kHz), so the
  first frame is read after the macro has woken.

Hold PD high while VDD ramps and release it once VDD is up. The wake-up time counts from that release. A power-on
with PD low skips the hold and the wake pulse, so the outputs settle later than the wake-up time, and at ss the first
frame after a reset released with the supply is read before they have settled.

The wake bench releases PD at 0.2 ms with a 2:1 edge at 200 pA mean. The first table gives, at each corner, the
wake-up time, the time until every bias line lies inside its band (VR and VU within 0.5 mV of their final values,
VG, VH and VCL within 5 mV), the headroom of the dim edge pixel's conveyor and each line's error at HOLD release.

.. begin generated: wake-up
..
   Generated by tools/datasheet_tables.py from the CI run of revision 1797d07; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - wake-up, 200 pA (us)
     - 368
     - 377
     - 310
   * - bias lines in their bands after PD release (us)
     - 91.8
     - 91.4
     - 69.3
   * - V(H) - V(C) of the dim edge pixel (UT)
     - 4.80
     - 4.59
     - 5.17
   * - VR error at HOLD release (mV)
     - +0.13
     - +0.06
     - +0.17
   * - VU error at HOLD release (mV)
     - -0.05
     - -0.17
     - -0.07
   * - VG error at HOLD release (mV)
     - +3.16
     - +4.74
     - +4.03
   * - VH error at HOLD release (mV)
     - -0.05
     - -0.15
     - -0.08
   * - VCL error at HOLD release (mV)
     - +3.88
     - -0.46
     - +5.32

.. end generated: wake-up

The same bench over fixed-seed mismatch samples at tt:

.. begin generated: wake-up over mismatch
..
   Generated by tools/datasheet_tables.py from the CI run of revision 1797d07; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Quantity, tt_1v80_27c
     - Samples
     - Smallest
     - Largest
     - Sigma
   * - wake-up, 200 pA (us)
     - 20
     - 301
     - 677
     - 95
   * - V(H) - V(C) of the dim edge pixel (UT)
     - 20
     - 4.16
     - 5.20
     - 0.27

.. end generated: wake-up over mismatch

The pixel loop (cone node, HC node and feedback mirror) of one pixel at 133 pA, the dim edge pixel's level, from the
step bench: three real poles fitted to the AC loop gain, with the mirror and HC nodes' time constants from the
operating point.

.. begin generated: loop
..
   Generated by tools/datasheet_tables.py from the CI run of revision 1797d07; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - cone pole, slowest fitted (us)
     - 209
     - 190
     - 209
   * - mirror node, operating point (us)
     - 23.8
     - 21.8
     - 24.5
   * - HC node, operating point (us)
     - 14.7
     - 14.0
     - 14.4
   * - cone pole over mirror node
     - 8.75
     - 8.74
     - 8.55
   * - HC node over mirror node
     - 0.618
     - 0.643
     - 0.589
   * - phase margin (deg)
     - 99.2
     - 98.7
     - 99.4
   * - overshoot of V(C), 20% step at 2 nA (%)
     - 21.2
     - 23.9
     - 19.6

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
   Generated by tools/datasheet_tables.py from the CI run of revision 1797d07; do not edit by hand.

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
     - 1.519
     - 1.516
     - 1.516
     - met
   * - Difference of the outputs four pixels from a 0.4 to 4 nA step and from the row ends
     - at most 15
     - %
     - extracted
     - 10.42
     - 10.81
     - 10.22
     - met
   * - Variation of the edge contrast ratio over means of 200 pA, 2 nA and 20 nA
     - at most 20
     - %
     - extracted
     - 0.8983
     - 1.196
     - 5.526
     - met
   * - Variation of the edge contrast ratio over means from 100 pA to 50 nA
     - at most 20
     - %
     - extracted
     - 2.269
     - 1.687
     - 8.554
     - met (stretch)
   * - Fixed-pattern noise, rms over the row as a share of its mean, uniform 1 nA, no trim
     - at most 10
     - %
     - extracted
     - worst 7.102 of 20
     - ..
     - ..
     - met
   * - Fixed-pattern noise, stretch
     - at most 5
     - %
     - extracted
     - worst 7.102 of 20
     - ..
     - ..
     - missed (stretch)
   * - Power-down release until every pixel output is within 5% of its final value, 200 pA
     - at most 500
     - us
     - extracted
     - 368.2
     - 377
     - 309.7
     - met
   * - Supply current in power-down, dark, with the synthesised scanner netlist. The routed scanner of the drawn macro leaks more through its timing-repair and clock buffers, which these figures leave out.
     - at most 100
     - nA
     - extracted
     - 0.9764
     - 0.7622
     - 2.561
     - met
   * - Supply current, active, 20 nA mean
     - at most 10
     - uA
     - extracted
     - 1.862
     - ..
     - ..
     - met
   * - Whole macro woken from power-down and scanned: edge contrast ratio read at the output pin, 2:1 step at 2 nA mean
     - at least 1.3
     - ..
     - extracted
     - 1.512
     - ..
     - ..
     - met
   * - Scanned frame at 2 nA, 100 us per pixel: largest error of the pin current against each pixel's own output
     - at most 5
     - %
     - extracted
     - 0.7968
     - 0.1805
     - 0.8378
     - met
   * - Stability of the cone, horizontal-cell and mirror loop: overshoot of V(C) of pixel 8 after a 20% uniform light step at 2 nA
     - at most 25
     - %
     - extracted
     - 21.22
     - 23.91
     - 19.64
     - met
   * - Start-up of the self-biased current reference after a 1 ms supply ramp and after power-down release
     - at most 100
     - us
     - bias extracted
     - 3.777
     - 5.34
     - 2.905
     - met
   * - Model against transistors, edge contrast ratio, same corner
     - at most 10
     - %
     - model
     - 0.9711
     - 2.734
     - 1.879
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
     - 6.868
     - ..
     - ..
     - met
   * - Scanner worst hold slack, slow and fast corners
     - at least 0
     - ns
     - logic
     - 0.2786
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
     - 0.7403
     - 3.315
     - 5.521
     - met
   * - Phase margin of the cone, horizontal-cell and mirror loop of one pixel at 133 pA
     - at least 60
     - deg
     - schematic
     - 99.16
     - 98.66
     - 99.36
     - met
   * - Recovery of pixel 8 to 5% of its output within one scan slot after a 1 ms dark bar, at 2 nA and at 200 pA
     - at most 100
     - us
     - extracted
     - 763.7
     - 743.3
     - 641
     - pending
   * - Readout alone: pin current against the selected pixel's current at 0.05 and 1 nA, settled
     - at most 1
     - %
     - schematic
     - 0.357
     - 0.1699
     - 0.2431
     - met
   * - Clamp current of a pixel at 133 pA as a share of its conveyor current, settled
     - at most 1
     - %
     - schematic
     - 0.01365
     - 0.0003225
     - 0.7168
     - met
   * - V(H) - V(C) of the dim edge pixel 7, settled after wake-up at 200 pA, in thermal voltages
     - at least 4
     - UT
     - extracted
     - 4.799
     - 4.591
     - 5.166
     - met
   * - V(H) - V(C) of the dim edge pixel 7 after wake-up at 200 pA, every one of 20 mismatch samples
     - at least 4
     - UT
     - extracted
     - worst 4.165 of 20
     - ..
     - ..
     - met
   * - Power-down release until every pixel output is within 5% of its final value, 200 pA, every one of 20 mismatch samples
     - at most 500
     - us
     - extracted
     - worst 676.9 of 20
     - ..
     - ..
     - pending
   * - Power-down release until VR and VU lie within 0.5 mV and VG, VH and VCL within 5 mV of their final values
     - at most 100
     - us
     - extracted
     - 91.78
     - 91.37
     - 69.27
     - met
   * - Cone pole of one pixel at 133 pA, the slowest of three real poles fitted to the loop gain
     - at most 220
     - us
     - schematic
     - 208.5
     - 190.1
     - 209.4
     - met
   * - Cone pole over the mirror node's time constant, one pixel at 133 pA
     - at least 7.6
     - ..
     - schematic
     - 8.753
     - 8.74
     - 8.55
     - met
   * - HC node's time constant over the mirror node's, one pixel at 133 pA
     - at most 0.65
     - ..
     - schematic
     - 0.6175
     - 0.6428
     - 0.5888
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
     - 1.519
     - 1.516
     - 1.516
     - met
   * - Edge ratio of a 2:1 step at 2 nA, DG = 0 and DH = 3
     - at least 1.3
     - ..
     - extracted
     - 1.683
     - 1.68
     - 1.676
     - met
   * - Edge ratio of a 2:1 step at 2 nA, DG = 3 and DH = 0, the code with the lowest edge ratio
     - at least 1.3
     - ..
     - extracted
     - 1.433
     - 1.431
     - 1.429
     - met
   * - Flat difference of a 0.4 to 4 nA step, DG = 0 and DH = 3, the code with the largest flat difference
     - at most 15
     - %
     - extracted
     - 12.5
     - 12.93
     - 12.19
     - met
   * - Flat difference of a 0.4 to 4 nA step, DG = 3 and DH = 0
     - at most 15
     - %
     - extracted
     - 6.888
     - 7.192
     - 6.93
     - met
   * - Largest deviation of the edge ratio at the seam from that of the step inside either macro, two abutted macros with 2:1 steps at 2 nA
     - at most 5
     - %
     - extracted
     - 0.01472
     - 0.01481
     - 0.01644
     - met
   * - Output step across the seam over the largest step between neighbours inside either macro, two abutted macros at uniform 2 nA, every one of 8 mismatch samples
     - at most 1
     - ..
     - extracted
     - worst 0.7947 of 8
     - ..
     - ..
     - met

.. end generated: electrical

Rows still open are listed in ``signoff/pending`` with their best figure. One is held out of reach after four
recorded attempts: the dark-bar recovery within one scan slot. The wake-up over mismatch misses in two of its 20
samples (622 and 677 us), dies in which the dim edge pixel of the wake bench has a higher local contrast and a
slower tail. A system that wakes the macro should allow 700 us before the first frame is used.

Drawn blocks
~~~~~~~~~~~~

The array, the bias and the readout are each drawn by a klayout.db script and signed off in a configuration of
their own: zero DRC errors in KLayout and Magic, an LVS match, and one row on the block's own extraction. The array
and the bias are simulated from their extractions in the macro's rows above as well. The whole macro is signed off
in the same way, with its LEF abstract, and its row is the scanned edge read at the output pin on the full
extraction, scanner included.

.. begin generated: drawn blocks
..
   Generated by tools/datasheet_tables.py from the CI run of revision 1797d07; do not edit by hand.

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
     - 1.517
     - 1.514
     - 1.514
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
     - 3.777
     - 5.34
     - 2.905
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
     - 0.2062
     - 0.1543
     - 0.2439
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
   * - Whole macro drawn and extracted, woken from power-down and scanned: edge contrast ratio read from the output pin alone, 2:1 step at 2 nA mean
     - at least 1.3
     - ..
     - extracted
     - 1.514
     - 1.512
     - 1.51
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
   Generated by tools/datasheet_tables.py from the CI run of revision 1797d07; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Slot current (nA)
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - 0.05
     - 186.5
     - 174.7
     - 204.2
   * - 0.10
     - 94.1
     - 86.7
     - 106.6
   * - 0.24
     - 24.3
     - 22.5
     - 23.8
   * - 0.50
     - 17.9
     - 16.5
     - 21.4
   * - 1.00
     - 13.7
     - 12.7
     - 16.0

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

- g and h at every code as small-signal ratios, from the codes bench's conveyor, leak and diffusor copies
  stepped by 4 mV about the cone and HC levels of one pixel at 2 nA, where every pixel of the array sits under
  uniform light. The code table lists the codes bench's own figures, taken over 40 and 50 mV steps;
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
   Generated by tools/datasheet_tables.py from the CI run of revision 1797d07; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - kappa, clamp NMOS gate coupling
     - 0.691
     - 0.697
     - 0.672
   * - source slope n of the conveyor
     - 1.235
     - 1.227
     - 1.242
   * - beta, feedback mirror gain
     - 2.050
     - 2.036
     - 2.064
   * - Iu, tail current (nA)
     - 6.44
     - 4.47
     - 9.47
   * - k, output pair exponent
     - 0.531
     - 0.527
     - 0.551
   * - K, output pair balance
     - 29.87
     - 17.42
     - 33.09
   * - conveyor drain term
     - 0.0118
     - 0.0135
     - 0.0096
   * - lambda = g h / (1 + beta), default code
     - 0.0491
     - 0.0494
     - 0.0507
   * - edge ratio, model
     - 1.505
     - 1.474
     - 1.544
   * - edge ratio, transistors (extracted array)
     - 1.519
     - 1.516
     - 1.516
   * - model against transistors (%)
     - 0.97
     - 2.73
     - 1.88
   * - flat difference, 0.4 to 4 nA step, model (%)
     - 9.44
     - 8.54
     - 10.87
   * - fixed-pattern noise at 1 nA, model, mean of 20 (%)
     - 4.82
     - 5.16
     - 4.39
   * - fixed-pattern noise at 1 nA, model, worst of 20 (%)
     - 6.21
     - 6.65
     - 5.66
   * - output noise, estimate from .noise, 1 Hz to 10 kHz (pA rms)
     - 0.73
     - 0.84
     - 0.91
   * - output noise, estimate from .noise, share of the output (%)
     - 0.348
     - 0.341
     - 0.325

.. end generated: model

The model is linear in light by construction, so it holds the edge ratio constant from 20 pA to 200 nA (records
below), except at ff 70 C under about 100 pA, where the clamp's current becomes a share of the photocurrent. The
transistors' ratio moves by 1.7 to 8.6% over 100 pA to 50 nA, most of it at ff 70 C at 100 pA (1.414, against
1.54 in the model). The model leaves out junction leakage and the devices' moderate inversion at the top of the
range, and this run does not separate their shares.

Diffusivity codes
-----------------

DG sets g, the cone layer's lateral to vertical diffusivity ratio, and DH sets h, the HC layer's. Both are set by
current ratios in the bias replicas. The values below are measured on the bias block at each corner.

.. begin generated: codes
..
   Generated by tools/datasheet_tables.py from the CI run of revision 1797d07; do not edit by hand.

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
     - 0.0969
     - 0.1035
   * - DG = 3
     - g
     - 0.1390
     - 0.1354
     - 0.1445
   * - DH = 0
     - h
     - 1.1031
     - 1.0719
     - 1.1607
   * - DH = 1
     - h
     - 1.2000
     - 1.1674
     - 1.2596
   * - DH = 2
     - h
     - 1.2975
     - 1.2637
     - 1.3587
   * - DH = 3
     - h
     - 1.3957
     - 1.3609
     - 1.4581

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
   Generated by tools/datasheet_tables.py from the model records at tt (the CI run of revision 1797d07); do not edit by hand.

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
     - 0.0085246
     - 0.0085246
     - 0.40445
     - 1.5719
     - 6.2099
     - 3.8388
     - met
   * - 0
     - 1
     - 0.00925
     - 0.00925
     - 0.43825
     - 1.6045
     - 7.8549
     - 3.7255
     - met
   * - 0
     - 2
     - 0.0099774
     - 0.0099774
     - 0.47216
     - 1.6358
     - 9.6558
     - 3.6278
     - met
   * - 0
     - 3
     - 0.010706
     - 0.010706
     - 0.50614
     - 1.6659
     - 11.61
     - 3.5427
     - met
   * - 1
     - 0
     - 0.025301
     - 0.025301
     - 0.41845
     - 1.5082
     - 6.0485
     - 4.3083
     - met
   * - 1
     - 1
     - 0.027454
     - 0.027454
     - 0.45226
     - 1.5353
     - 7.7188
     - 4.1727
     - met
   * - 1
     - 2
     - 0.029613
     - 0.029613
     - 0.48616
     - 1.5611
     - 9.5477
     - 4.0562
     - met
   * - 1
     - 3
     - 0.031777
     - 0.031777
     - 0.52015
     - 1.5858
     - 11.532
     - 3.955
     - met
   * - 2
     - 0
     - 0.041966
     - 0.041966
     - 0.43237
     - 1.4594
     - 5.9077
     - 4.8454
     - met
   * - 2
     - 1
     - 0.045537
     - 0.045537
     - 0.46617
     - 1.4826
     - 7.5961
     - 4.6819
     - met
   * - 2
     - 2
     - 0.049118
     - 0.049118
     - 0.50008
     - 1.5047
     - 9.4447
     - 4.5418
     - met
   * - 2
     - 3
     - 0.052707
     - 0.052707
     - 0.53406
     - 1.5257
     - 11.45
     - 4.4203
     - met
   * - 3
     - 0
     - 0.058589
     - 0.058589
     - 0.44625
     - 1.4204
     - 5.7858
     - 5.4711
     - met
   * - 3
     - 1
     - 0.063574
     - 0.063574
     - 0.48005
     - 1.4408
     - 7.4874
     - 5.2715
     - met
   * - 3
     - 2
     - 0.068573
     - 0.068573
     - 0.51396
     - 1.4601
     - 9.3498
     - 5.1012
     - met
   * - 3
     - 3
     - 0.073584
     - 0.073584
     - 0.54794
     - 1.4785
     - 11.369
     - 4.9541
     - met

.. end generated: code sweep

The table was chosen on the model so that every code kept an edge ratio of at least 1.33 and a flat difference of
at most 12% at every corner, with the span of lambda as wide as that allows (about 8.8 times). The model then took
g and h from the codes deck's large steps. With the small-signal g and h that it takes now, the records
(``doc/records/``) give every code an edge ratio of at least 1.40 and a flat difference of at most 13.3% (DG = 0
with DH = 3 at ff), inside the limits of 1.3 and 15%. The lowest edge ratio is at DG = 3 with DH = 0 and the largest flat difference at DG = 0 with
DH = 3; both codes are also run on transistors at every corner (the extreme-code rows of the electrical table).
The default code is DG = 2, DH = 2. A code with a higher edge ratio leaves the dim edge pixel less conveyor current
and wakes later, at about 1.5 us per 0.001 of edge ratio at tt, so the default code is not the one with the most
contrast. Its edge ratio on the extracted array is about 1.52, of which the shorter H-side pair device gives about
0.04 through a larger balance K without moving the dim edge pixel's current.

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

Hard macro
----------

The macro is 237.44 um wide, the width of the pixel array, and 257.89 um high. ``layout/newlume.py`` places the
drawn array, bias and readout and the scanner as routed by the flow, and joins them with straight metal. The array
is placed mirrored, with its cone nodes towards the top edge and its outputs dropping straight onto the readout
below it. The scanner sits at the bottom, the far end from the array, inside a p-tap ring, with the bias beside it.
Magic writes the LEF abstract (pins on their metal, obstructions elsewhere) and ``cells/newlume.v`` is a blackbox
Verilog view with the power pins under ``USE_POWER_PINS``.

We integrate the macro as follows:

- Place ``newlume.gds`` with ``newlume.lef`` and the blackbox view. It uses metal 1 to metal 4 and leaves metal 5
  free, apart from the scanner's own supply straps on metal 5 inside its block.
- Connect VDD and VSS on metal 4 at the bottom edge. Each pin feeds the scanner and the analog blocks by separate
  straps from the pin, so the scanner's supply current does not flow in the analog blocks' ground.
- Connect each photodiode cathode to its PH pin on the top edge, anode to ground. The PH pins lie on a pitch of
  14.84 um, the macro width over 16, so a row of photodiodes keeps one pitch across abutted macros. Each PH wire is
  a picoampere node, so it should be short and kept away from clocks.
- CLK, RST_N, PD, DG0, DG1, DH0, DH1, FRAME and IOUT are on metal 3 at the bottom edge.
- For a longer line, abut macros side by side. CR and HR of each macro meet CL and HL of the next on metal 2 at the
  shared edge. Every macro of a line takes the same PD, DG and DH, and CL and HL of the first macro and CR and HR of
  the last are left open.

The pin map below comes from the LEF abstract (positions in um from the lower left corner).

.. begin generated: pin map
..
   Generated by tools/datasheet_tables.py from the LEF abstract that the build of the CI run of revision 1797d07 wrote; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Centre along the edge (um)
     - Shape (um)
   * - PH0
     - top
     - met3
     - 7.42
     - 0.40 by 1.10
   * - PH1
     - top
     - met3
     - 22.26
     - 0.40 by 1.10
   * - PH2
     - top
     - met3
     - 37.10
     - 0.40 by 1.10
   * - PH3
     - top
     - met3
     - 51.94
     - 0.40 by 1.10
   * - PH4
     - top
     - met3
     - 66.78
     - 0.40 by 1.10
   * - PH5
     - top
     - met3
     - 81.62
     - 0.40 by 1.10
   * - PH6
     - top
     - met3
     - 96.46
     - 0.40 by 1.10
   * - PH7
     - top
     - met3
     - 111.30
     - 0.40 by 1.10
   * - PH8
     - top
     - met3
     - 126.14
     - 0.40 by 1.10
   * - PH9
     - top
     - met3
     - 140.98
     - 0.40 by 1.10
   * - PH10
     - top
     - met3
     - 155.82
     - 0.40 by 1.10
   * - PH11
     - top
     - met3
     - 170.66
     - 0.40 by 1.10
   * - PH12
     - top
     - met3
     - 185.50
     - 0.40 by 1.10
   * - PH13
     - top
     - met3
     - 200.34
     - 0.40 by 1.90
   * - PH14
     - top
     - met3
     - 215.18
     - 0.40 by 2.70
   * - PH15
     - top
     - met3
     - 230.02
     - 0.40 by 3.50
   * - CL
     - left
     - met2
     - 241.36
     - 18.70 by 0.32
   * - HL
     - left
     - met2
     - 243.26
     - 15.69 by 0.32
   * - CR
     - right
     - met2
     - 241.36
     - 12.91 by 0.32
   * - HR
     - right
     - met2
     - 243.26
     - 15.09 by 0.32
   * - DG0
     - bottom
     - met3
     - 131.00
     - 0.40 by 180.95
   * - DG1
     - bottom
     - met3
     - 131.80
     - 0.40 by 181.75
   * - DH0
     - bottom
     - met3
     - 132.60
     - 0.40 by 182.55
   * - DH1
     - bottom
     - met3
     - 133.40
     - 0.40 by 183.35
   * - VDD
     - bottom
     - met4
     - 171.66
     - 1.60 by 16.00
   * - CLK
     - bottom
     - met3
     - 175.00
     - 0.40 by 1.70
   * - RST_N
     - bottom
     - met3
     - 176.00
     - 0.40 by 2.70
   * - PD
     - bottom
     - met3
     - 177.00
     - 0.40 by 0.60
   * - FRAME
     - bottom
     - met3
     - 178.00
     - 0.40 by 4.70
   * - VSS
     - bottom
     - met4
     - 185.23
     - 1.60 by 6.13
   * - IOUT
     - bottom
     - met3
     - 233.44
     - 0.40 by 207.09

.. end generated: pin map

.. figure:: newlume_layout.png

   The assembled macro: the array along the top under the photodiode pins, the readout below it, and the bias
   (left) and the ringed scanner (right) at the bottom edge.

Hexagonal tile
--------------

The tile is the line's pixel, unchanged, with three diffusors in each network (east, north-east and north-west), so
that tiles arrayed on a hexagonal lattice give every inner cone and HC node six neighbours. Rows are offset by half
a pitch. The devices are placed again in a near-square footprint of 25 um by 21.65 um (541 um2), a true hexagonal
pitch whose row pitch is 0.866 of the column pitch, so that photodiodes can later share the lattice. Every diffusor
is drawn in one orientation and metal sets its direction. The bias block drives the tile array as it drives the
line, and the same DG and DH codes set g and h.

``layout/newlume_hex.py`` arrays the tile 8 by 8 inside a ring of dummy pixels, whose devices are tied to the
rails, and ties off to the substrate every diffusor that would leave the array. The array is 273.2 um by
216.65 um (59,189 um2 with the dummies and the side straps, reported only). Each pixel's cone node (``c0`` to
``c63``, where a photodiode joins) and output (``out0`` to ``out63``) is labelled at the pixel, and the bias
lines and supplies at the left edge. Pixel k sits in row k / 8 from the bottom and column k % 8, odd rows half a
pitch to the east. ``tools/hex_lattice.py`` holds the lattice and writes ``cells/newlume_hex.spice``.

On the lattice the discrete Laplacian is about 1.5 a^2 times the continuum one, so the same g and h give a
surround about 1.22 times wider than on the line. The model solves the same node equations on the lattice with
the parameters of the same block simulations.

The benches drive the extracted array from the drawn bias, load each output with a line readout (four of them,
every select low), and light each cone node through the kit's photodiode junction and a bench current. An edge
runs through the centre of the array, moved along its normal to midway between the two nearest lattice lines of
pixel centres, and its ratio is the mean of the pixels on the nearest line on the bright side over that on the
dim side, within 1.75 pitches of the centre along the edge. The spot lights pixel 27 at 1.5 times the uniform
2 nA, and the model bench fits lambda on the lattice to the change of every output.

.. begin generated: hexagonal tile
..
   Generated by tools/datasheet_tables.py from the CI run of revision 1797d07; do not edit by hand.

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
   * - Edge contrast ratio of the extracted hexagonal array, bright-side over dim-side pixel beside a straight 2:1 edge at 2 nA mean
     - at least 1.3
     - ..
     - extracted
     - 1.623
     - 1.608
     - 1.624
     - met
   * - Spread of the edge ratio over edges at 0, 30 and 60 degrees, 2:1 at 2 nA mean
     - at most 10
     - %
     - extracted
     - 3.116
     - 2.839
     - 3.231
     - met
   * - Flat difference of a 0.4 to 4 nA step, pixels at least two pitches from the step and off the array's border
     - at most 15
     - %
     - extracted
     - 556.9
     - 723.1
     - 348.5
     - pending
   * - Fixed-pattern noise, rms over the 64 outputs as a share of their mean, uniform 1 nA, every one of 20 mismatch samples
     - at most 10
     - %
     - extracted
     - worst 7.762 of 20
     - ..
     - ..
     - met
   * - Power-down release until every one of the 64 outputs is within 5% of its final value, 2:1 edge at 200 pA mean
     - at most 500
     - us
     - extracted
     - 463.1
     - 473.8
     - 381.5
     - met
   * - Model against the extracted array on the 0-degree edge ratio of the hex_spot deck, 2:1 at 2 nA mean, same pixels
     - at most 10
     - %
     - extracted
     - 1.366
     - 2.845
     - 1.214
     - met
   * - Model against the extracted array on lambda fitted on the lattice to the output change for 1.5 times the light on pixel 27 at 2 nA
     - at most 10
     - %
     - extracted
     - 5.124
     - 9.914
     - 0.5318
     - met

.. end generated: hexagonal tile

.. begin generated: hexagonal edge angle
..
   Generated by tools/datasheet_tables.py from the CI run of revision 1797d07; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - edge ratio, 0 degrees
     - 1.623
     - 1.608
     - 1.624
   * - edge ratio, 30 degrees
     - 1.586
     - 1.576
     - 1.584
   * - edge ratio, 60 degrees
     - 1.635
     - 1.621
     - 1.635
   * - spread over the three angles (%)
     - 3.12
     - 2.84
     - 3.23

.. end generated: hexagonal edge angle

The flat difference of a 10:1 step is out of reach on an 8 by 8 array. The dim side of the step needs about 4.3
pitches of the lattice to recover, and no pixel off the border lies more than 2.75 pitches from a step through the
middle (three recorded attempts, design notes).

.. figure:: hex_spot.png

   Change of every output for a spot on pixel 27 at 1.5 times the uniform 2 nA, against distance from the spot:
   the extracted array and the model on the lattice (tt).

.. figure:: hex_layout.png

   The 8 by 8 tile array inside its ring of dummy pixels, with the bias straps on the left.

Area
----

Area is reported only. The pixel array (16 pixels, both diffusor networks and a dummy pixel at each end) is drawn
by ``layout/newlume_array.py`` at a pitch of 12.9 um, 237.4 um by 38.7 um. The bias (``layout/bias.py``) is
124.6 um by 170.3 um, three and a half times its 6,000 um2 budget, because every replica is drawn as its own copy
of the pixel device with its own gate contact and tap distance. The readout (``layout/readout.py``) is a 211.7 um by
6.9 um strip whose 16 steering slices sit on the array's pitch. The routed scanner block is 60 um by 60 um. The
whole macro is 237.44 um by 257.89 um, set by the height of the bias. The hexagonal tile's 8 by 8 array, with its ring of dummy
pixels and side straps, is 273.2 um by 216.65 um on a 25 um by 21.65 um lattice.

.. begin generated: area
..
   Generated by tools/datasheet_tables.py from the CI run of revision 1797d07; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
   * - newlume_array
     - 9196.9
   * - bias
     - 21221.5
   * - readout
     - 1451.9
   * - newlume
     - 61233.4
   * - newlume_hex
     - 59188.8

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
