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
.. end generated: model

The model is linear in light by construction, so it holds the edge ratio constant from 20 pA to 200 nA (records
below). The transistors' ratio moves by 2 to 8% over 100 pA to 50 nA, mostly above 10 nA, where the conveyors and
mirrors leave weak inversion. The model does not cover that region.

Diffusivity codes
-----------------

DG sets g, the cone layer's lateral to vertical diffusivity ratio, and DH sets h, the HC layer's. Both are set by
current ratios in the bias replicas. The values below are measured on the bias block at each corner.

.. begin generated: codes
.. end generated: codes

Every code through the model at tt: the regularising parameter lambda = g h / (1 + beta), the value fitted to the
model's HC response to light on pixel 8 (``tools/regularization.py``, the exact row solution with free mu), the edge
ratio of a 2:1 step, the flat difference of a 0.4 to 4 nA step, and the cut-off contrast of the conveyor (the step
ratio at which the dim edge pixel's conveyor stops conducting without the clamp). The response is a mexican hat
with a negative lobe only where (g+h)^2 < 4 g h (1+beta), that is at the larger g codes and the smaller h codes;
the default code is just overdamped.

.. begin generated: code sweep
.. end generated: code sweep

Codes whose model edge ratio falls under 1.3 are not recommended. On transistors at tt the two extreme codes read
1.505 (DG = 0, DH = 3) and 1.276 (DG = 3, DH = 0).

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
