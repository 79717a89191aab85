# Newlume

Newlume is a 16-pixel contrast-normalising line-sensor front end, a SKY130 analog hard macro for a linear image
sensor that finds edges and barcodes while always on. It is an outer-plexiform silicon retina: each pixel's
photocurrent drives a cone node and a horizontal-cell (HC) node, and two coupled diffusor networks of subthreshold
MOS devices spread the two layers sideways. The HC layer holds a smoothed local mean, and each pixel steers a fixed
unit current Iu by the ratio of its cone signal to that mean. Uniform light of any level gives the same output, a
2:1 edge gives the same centre-surround contrast over a hundredfold change in light, and slow illumination
gradients are removed at the focal plane. A scanner routes one pixel at a time through a cascoded mirror to the
output pin, and the macro powers down to leakage.

All circuits are hand-written SPICE on the kit's 1.8 V devices, the scanner is SystemVerilog synthesised to
sky130_fd_sc_hd cells, and the measurement scripts and the model are Python with numpy and scipy. The datasheet is
`doc/datasheet.rst`.

## Block diagram

```
 PH0..PH15 -> ARRAY (16 pixels, cone network, HC network) --OUT[15:0]--> READOUT --> IOUT
                 ^ VR VU VG VH VT VCL HOLD                                  ^ SEL[15:0]
 DG0 DG1 DH0 DH1 |                                                          |
 PD ---------> BIAS (beta multiplier, start-up, power-down, replicas)     SCANNER <-- CLK RST_N PD
                                                                            +--> FRAME
```

| Block | File | Contents |
|---|---|---|
| pixel | `cells/pixel.spice` | cone conveyor, HC leak, feedback mirror (beta = 2), PMOS output pair with its Iu tail, 160 fF cone capacitor, clamp, hold switch to the clamp level |
| cone network | `cells/cone_network.spice` | 15 NMOS diffusors between neighbouring cone nodes, gate VG |
| HC network | `cells/hc_network.spice` | 15 NMOS diffusors between neighbouring HC nodes, gate VH |
| bias | `cells/bias.spice`, `layout/bias.py` | beta multiplier on res_high_po, PD-gated start-up, power-down switches, translinear replicas, DG and DH decode, clamp-level buffer, wake pulse that boosts the lines and pre-charges VG, hold timer, VCAS from a copy of the readout cascode; drawn, and simulated from its extraction in every bench |
| readout | `cells/readout.spice`, `layout/readout.py` | 16 steering pairs, dump-line diode, 1:1 low-voltage cascode NMOS mirror to IOUT; drawn and signed off on its extraction in its own configuration, simulated from its netlist in the macro's benches, which read each output at its steering pair |
| scanner | `rtl/scanner.sv` | 4-bit counter, one-hot select, frame strobe, one blank frame after power-down |
| array | `cells/newlume_array.spice`, `layout/newlume_array.py` | the 16 pixels and both networks, a met1 link from pixel 0's cone node to CL and one more diffusor in each layer from pixel 15 to CR and HR; drawn by a klayout.db script with a dummy pixel at each end, and simulated from its extraction in every bench |
| macro | `cells/newlume.spice`, `layout/newlume.py`, `cells/newlume.v` | the top level that joins the array, bias, readout and scanner, with wire estimates of its routes for the benches that simulate the blocks one by one; drawn whole by a klayout.db script with the routed scanner, signed off on its full extraction, with a LEF abstract from Magic and a blackbox Verilog view |
| hexagonal tile | `cells/newlume_hex.spice`, `layout/newlume_hex.py`, `tools/hex_lattice.py` | the same pixel with an east, a north-east and a north-west diffusor in each network, arrayed 8 by 8 on a hexagonal lattice (rows offset by half a pitch) with a ring of dummy pixels; the netlist is written from the lattice, drawn by a klayout.db script and signed off on its extraction in its own configuration |
| model | `model/` | the node equations of the row or the lattice with the clamp and the output law (numpy, scipy), the block simulations that give its parameters at each corner, and its long records |
| scanner testbenches | `tb/`, `tools/logic_bench.py` | a self-checking testbench around a reference model and a reset test, in Icarus on the RTL and the gate netlist |
| scanner flow | `flow/` | the scanner through the kit's stock OpenROAD flow, slow and fast corners with a 5% derate |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one domain |
| PH0 to PH15 | analog in | photodiode cathodes of pixels 0 to 15, photocurrent sinks from here |
| IOUT | analog out | selected pixel's current, sunk from the pin, 0.3 to 1.2 V |
| PD | in | power-down, high = off |
| CLK, RST_N | in | scan clock (10 kHz for 100 us per pixel), asynchronous reset |
| DG0, DG1, DH0, DH1 | in | cone and HC diffusivity codes (DG1 and DH1 the high bits), g = 0.02, 0.06, 0.10, 0.14 and h = 1.1, 1.2, 1.3, 1.4 (default DG = 2, DH = 2) |
| FRAME | out | high while pixel 0 is read |
| CL, HL | analog | cone and HC nodes of pixel 0, joined to CR and HR of the macro on the left when macros abut, and left open at a row end |
| CR, HR | analog | cone and HC nodes of pixel 15 through one more diffusor each (gates VG and VH), joined to CL and HL of the macro on the right, and left open at a row end |

## Integration

The build writes the macro's GDS (`build/gds/newlume.gds`), its LEF abstract (`build/lef/newlume.lef`), and the
reference netlist of its LVS (`build/lvs/newlume.spice`); `cells/newlume.v` is its blackbox Verilog view, with VDD and
VSS under `USE_POWER_PINS`. VDD and VSS are metal 4 pins on the bottom edge, and each feeds the scanner and the analog
blocks by separate straps. The digital pins and IOUT are on metal 3 at the bottom edge. Each photodiode's cathode
goes to its PH pin on the top edge (metal 3, a pitch of 14.84 um, the macro width over 16) and its anode to ground,
and the PH wires are picoampere nodes to keep short and away from clocks. Macros abut side by side into longer lines:
CR and HR of one meet CL and HL of the next on metal 2, every macro of a line takes the same PD, DG and DH, and the
line's two ends are left open. The datasheet gives the pin map.

## Layout

The 16-pixel array (pixels and both diffusor networks) is drawn by `layout/newlume_array.py`, a klayout.db script,
with a dummy pixel at each end, every cone and HC diffusor in one orientation, the mirror copies stacked beside their
input and the H-side pair device over the C-side chain. It is 237.4 um by 38.7 um (9,196.9 um2, reported only) at a
pixel pitch of 12.9 um. The bias is drawn by `layout/bias.py` (124.6 um by 170.3 um, 21,221.5 um2, reported only,
about three and a half times its area budget because every replica is drawn as its own copy of the pixel device) with the
beta multiplier's 1:4 pair as a common-centroid row with dummies, the resistor strips side by side between dummy
strips, and every replica drawn as the pixel device it copies. The readout is drawn by `layout/readout.py` as a
211 um by 6.9 um strip (1,451.9 um2) whose 16 steering slices sit on the array's pitch, with the mirror and
cascode pairs between dummy rows. The scanner is routed as a block of its own by the OpenROAD flow (60 um by
60 um, `doc/scanner_layout.png`). `layout/newlume.py` assembles the macro from the drawn blocks and the routed
scanner (237.44 um by 257.89 um), and Magic writes its LEF abstract.

The hexagonal tile is drawn by `layout/newlume_hex.py` on a true hexagonal pitch of 25 um by 21.65 um (row pitch
0.866 of the column pitch, 541 um2 per tile, reported only), with every diffusor in one orientation. The 8 by 8
array with its ring of dummy pixels and side straps is 273.2 um by 216.65 um (59,189 um2, reported only,
`doc/hex_layout.png`).

![macro layout](doc/newlume_layout.png)

![array layout](doc/array_layout.png)

![bias layout](doc/bias_layout.png)

## Results

Every figure below is from one run: the CI job of revision 1797d07 (`.ci/run` in a fresh clone with an empty HOME and
a copy of the shared folder beside it, which calls `make test` and so `signoff run` on the six configurations in
`signoff/`, five side by side and then the hexagonal tile's alone; 51 min 25 s on 8 cores, 280 minutes of user CPU
time). The tables were written from that run's `spec/values.csv` files by `tools/results_table.py`, and the
datasheet's tables, records, curves and pin map come from the same run. The macro's models configuration and the
tile's configuration end SIGNOFF OPEN, with everything that fails listed in `signoff/pending`, and the drawn array,
bias, readout and whole macro each end SIGNOFF PASS (zero DRC errors in KLayout and Magic, an LVS match, and their
row on the extraction; the whole macro also passes the LEF check). The tile's configuration passes DRC in both
tools, LVS and its locked row, and is open only on its out-of-reach flat-difference row. Summed from the run
folders, the simulations of the models configuration took about 240 core-minutes, the whole macro's 86, the tile's
37, the readout's 13, the bias's 12 and the array's 1. The five configurations side by side end 35.5 minutes into
the job, set by the whole macro's scan on its full extraction, which starts after the build (about 4 minutes, the
scanner flow included) and the macro's extraction. The tile's configuration then takes 16 minutes alone, because
each of its runs holds 2.3 GB and eight of them beside the other configurations ran the machine out of memory (in
the CI run of revision 02e9602). The job is 21 minutes over the 30-minute aim.

The source column says what each figure is simulated on. "extracted" is the whole macro with the array and the
bias from their extractions (Magic, capacitance only) and the readout and scanner from their netlists, which
signoff labels "on the schematic"; "bias extracted" is the bias alone from its extraction; "schematic" is the
readout alone or one pixel, with the extracted bias; "model" is the node-equation model against the transistors'
edge deck; "logic" is the scanner in Icarus and in the OpenROAD flow. In a drawn block's own configuration every
row is on that block's extraction, and the whole macro's row is on the full extraction of the assembled macro,
scanner included. The scanner is simulated as synthesised sky130_fd_sc_hd cells in the other macro benches. The
rows with samples are fixed-seed mismatch samples at tt. Benches run at the default code, DG = 2 and DH = 2.

All eight planted faults are caught: the cone diffusor gates tied to the HC line at the macro top fail the edge row;
the bias replica leg of the default HC code sized at the width of the DH = 0 leg, in the schematic and the drawing,
fails the code row (and moves the model's h at that code); FRAME registered one clock late fails the scanner's
testbench; one HC diffusor of the array drawn with its gate on the cone line, the bias resistor string's jumper
drawn at the wrong end, and the OUT lines of pixels 7 and 8 crossed at the readout each fail LVS of their block; and
the select bus taken in reverse order where the macro joins the scanner to the readout fails LVS of the whole macro;
and the north-east cone diffusor of pixel 27 of the tile array drawn to pixel 35 fails LVS of the tile array.

| Row | Limit | Unit | Source | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | Status |
|---|---|---|---|---|---|---|---|
| Edge contrast ratio, bright-side over dim-side edge pixel, 2:1 step at 2 nA mean | at least 1.3 |  | extracted | 1.519 | 1.516 | 1.516 | met |
| Difference of the outputs four pixels from a 0.4 to 4 nA step and from the row ends | at most 15 | % | extracted | 10.42 | 10.81 | 10.22 | met |
| Variation of the edge contrast ratio over means of 200 pA, 2 nA and 20 nA | at most 20 | % | extracted | 0.8983 | 1.196 | 5.526 | met |
| Variation of the edge contrast ratio over means from 100 pA to 50 nA | at most 20 | % | extracted | 2.269 | 1.687 | 8.554 | met (stretch) |
| Fixed-pattern noise, rms over the row as a share of its mean, uniform 1 nA, no trim | at most 10 | % | extracted | worst 7.102 of 20 |  |  | met |
| Fixed-pattern noise, stretch | at most 5 | % | extracted | worst 7.102 of 20 |  |  | missed (stretch) |
| Power-down release until every pixel output is within 5% of its final value, 200 pA | at most 500 | us | extracted | 368.2 | 377 | 309.7 | met |
| Supply current in power-down, dark, with the synthesised scanner netlist. The routed scanner of the drawn macro leaks more through its timing-repair and clock buffers, which these figures leave out. | at most 100 | nA | extracted | 0.9764 | 0.7622 | 2.561 | met |
| Supply current, active, 20 nA mean | at most 10 | uA | extracted | 1.862 |  |  | met |
| Whole macro woken from power-down and scanned: edge contrast ratio read at the output pin, 2:1 step at 2 nA mean | at least 1.3 |  | extracted | 1.512 |  |  | met |
| Scanned frame at 2 nA, 100 us per pixel: largest error of the pin current against each pixel's own output | at most 5 | % | extracted | 0.7968 | 0.1805 | 0.8378 | met |
| Stability of the cone, horizontal-cell and mirror loop: overshoot of V(C) of pixel 8 after a 20% uniform light step at 2 nA | at most 25 | % | extracted | 21.22 | 23.91 | 19.64 | met |
| Start-up of the self-biased current reference after a 1 ms supply ramp and after power-down release | at most 100 | us | bias extracted | 3.777 | 5.34 | 2.905 | met |
| Model against transistors, edge contrast ratio, same corner | at most 10 | % | model | 0.9711 | 2.734 | 1.879 | met |
| Scanner self-checking bench failures | at most 0 |  | logic | 0 |  |  | met |
| Scanner outputs unknown after reset | at most 0 |  | logic | 0 |  |  | met |
| Scanner worst setup slack, slow and fast corners | at least 0 | ns | logic | 6.868 |  |  | met |
| Scanner worst hold slack, slow and fast corners | at least 0 | ns | logic | 0.2786 |  |  | met |
| Scanner routing, DRC and antenna violations | at most 0 |  | logic | 0 |  |  | met |
| Largest error of g over the four DG codes and of h over the four DH codes against their listed values | at most 10 | % | bias extracted | 0.7403 | 3.315 | 5.521 | met |
| Phase margin of the cone, horizontal-cell and mirror loop of one pixel at 133 pA | at least 60 | deg | schematic | 99.16 | 98.66 | 99.36 | met |
| Recovery of pixel 8 to 5% of its output within one scan slot after a 1 ms dark bar, at 2 nA and at 200 pA | at most 100 | us | extracted | 763.7 | 743.3 | 641 | pending |
| Readout alone: pin current against the selected pixel's current at 0.05 and 1 nA, settled | at most 1 | % | schematic | 0.357 | 0.1699 | 0.2431 | met |
| Clamp current of a pixel at 133 pA as a share of its conveyor current, settled | at most 1 | % | schematic | 0.01365 | 0.0003225 | 0.7168 | met |
| V(H) - V(C) of the dim edge pixel 7, settled after wake-up at 200 pA, in thermal voltages | at least 4 | UT | extracted | 4.799 | 4.591 | 5.166 | met |
| V(H) - V(C) of the dim edge pixel 7 after wake-up at 200 pA, every one of 20 mismatch samples | at least 4 | UT | extracted | worst 4.165 of 20 |  |  | met |
| Power-down release until every pixel output is within 5% of its final value, 200 pA, every one of 20 mismatch samples | at most 500 | us | extracted | worst 676.9 of 20 |  |  | pending |
| Power-down release until VR and VU lie within 0.5 mV and VG, VH and VCL within 5 mV of their final values | at most 100 | us | extracted | 91.78 | 91.37 | 69.27 | met |
| Cone pole of one pixel at 133 pA, the slowest of three real poles fitted to the loop gain | at most 220 | us | schematic | 208.5 | 190.1 | 209.4 | met |
| Cone pole over the mirror node's time constant, one pixel at 133 pA | at least 7.6 |  | schematic | 8.753 | 8.74 | 8.55 | met |
| HC node's time constant over the mirror node's, one pixel at 133 pA | at most 0.65 |  | schematic | 0.6175 | 0.6428 | 0.5888 | met |
| Lowest cone node voltage in power-down with 20 nA on every pixel | at least -0.1 | V | extracted | -0.003297 | -0.00384 | -0.003135 | met |
| Edge ratio of a 2:1 step at 2 nA at the default code, extracted array, with the margin that the code table keeps over the other codes | at least 1.45 |  | extracted | 1.519 | 1.516 | 1.516 | met |
| Edge ratio of a 2:1 step at 2 nA, DG = 0 and DH = 3 | at least 1.3 |  | extracted | 1.683 | 1.68 | 1.676 | met |
| Edge ratio of a 2:1 step at 2 nA, DG = 3 and DH = 0, the code with the lowest edge ratio | at least 1.3 |  | extracted | 1.433 | 1.431 | 1.429 | met |
| Flat difference of a 0.4 to 4 nA step, DG = 0 and DH = 3, the code with the largest flat difference | at most 15 | % | extracted | 12.5 | 12.93 | 12.19 | met |
| Flat difference of a 0.4 to 4 nA step, DG = 3 and DH = 0 | at most 15 | % | extracted | 6.888 | 7.192 | 6.93 | met |
| Largest deviation of the edge ratio at the seam from that of the step inside either macro, two abutted macros with 2:1 steps at 2 nA | at most 5 | % | extracted | 0.01472 | 0.01481 | 0.01644 | met |
| Output step across the seam over the largest step between neighbours inside either macro, two abutted macros at uniform 2 nA, every one of 8 mismatch samples | at most 1 |  | extracted | worst 0.7947 of 8 |  |  | met |

The drawn blocks and the whole macro, each in its own configuration:

| Row | Limit | Unit | Source | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | Status |
|---|---|---|---|---|---|---|---|
| Edge contrast ratio of the extracted array, bright-side over dim-side edge pixel, 2:1 step at 2 nA mean | at least 1.3 |  | extracted | 1.517 | 1.514 | 1.514 | met |
| Start-up of the extracted bias block's reference after a 1 ms supply ramp and after power-down release | at most 100 | us | extracted | 3.777 | 5.34 | 2.905 | met |
| Extracted readout with the bias block, pin at 0.9 V through 10 kOhm, inputs at the outputs of the 2:1 frame at 2 nA in scan order: largest error of the pin current at the end of each 100 us slot against the selected input | at most 5 | % | extracted | 0.2062 | 0.1543 | 0.2439 | met |
| Whole macro drawn and extracted, woken from power-down and scanned: edge contrast ratio read from the output pin alone, 2:1 step at 2 nA mean | at least 1.3 |  | extracted | 1.514 | 1.512 | 1.51 | met |

The hexagonal tile's 8 by 8 array, in its own configuration (every row on the extraction; the two model rows set
the node-equation model on the lattice beside it):

| Row | Limit | Unit | Source | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | Status |
|---|---|---|---|---|---|---|---|
| Edge contrast ratio of the extracted hexagonal array, bright-side over dim-side pixel beside a straight 2:1 edge at 2 nA mean | at least 1.3 |  | extracted | 1.623 | 1.608 | 1.624 | met |
| Spread of the edge ratio over edges at 0, 30 and 60 degrees, 2:1 at 2 nA mean | at most 10 | % | extracted | 3.116 | 2.839 | 3.231 | met |
| Flat difference of a 0.4 to 4 nA step, pixels at least two pitches from the step and off the array's border | at most 15 | % | extracted | 556.9 | 723.1 | 348.5 | pending |
| Fixed-pattern noise, rms over the 64 outputs as a share of their mean, uniform 1 nA, every one of 20 mismatch samples | at most 10 | % | extracted | worst 7.762 of 20 |  |  | met |
| Power-down release until every one of the 64 outputs is within 5% of its final value, 2:1 edge at 200 pA mean | at most 500 | us | extracted | 463.1 | 473.8 | 381.5 | met |
| Model against the extracted array on the 0-degree edge ratio of the hex_spot deck, 2:1 at 2 nA mean, same pixels | at most 10 | % | extracted | 1.366 | 2.845 | 1.214 | met |
| Model against the extracted array on lambda fitted on the lattice to the output change for 1.5 times the light on pixel 27 at 2 nA | at most 10 | % | extracted | 5.124 | 9.914 | 0.5318 | met |

Other figures of the same run, each at tt, ss and ff:

- Model (parameters from block simulations at each corner, at the benches' default code, with g and h as
  small-signal ratios): edge ratio 1.505, 1.474 and 1.544 against 1.519, 1.516 and 1.516 on the extracted array;
  fixed-pattern noise at 1 nA from the kit's mismatch coefficients, worst of 20 rows, 6.21, 6.65 and 5.66% (the
  transistors' fpn bench, worst of 20 at tt, 7.10%); output noise of one pixel, an estimate from .noise over 1 Hz
  to 10 kHz with the photocurrent's shot noise, 0.73 pA rms at tt (0.35% of the output).
- Hexagonal tile array: edge ratio 1.623, 1.608 and 1.624 at 0 degrees, 1.586, 1.576 and 1.584 at 30 and 1.635,
  1.621 and 1.635 at 60; lambda fitted to the spot response 0.0515, 0.0545 and 0.0502 against 0.0488, 0.0491 and
  0.0504 from the model on the lattice; fixed-pattern noise at 1 nA 5.00 to 7.76% over 20 samples at tt. Over eight
  mismatch samples at tt, in a single-bench run outside CI (design notes), the wake-up read 461 to 1084 us, seven
  over 500 us.
- Loop of one pixel at 133 pA, three real poles fitted to the AC loop gain: DC gain 2.04, 2.03 and 2.04; slow pole
  (C) 209, 190 and 209 us; the M and H poles fit as a pair at 26, 25 and 26 us. From the operating point, tau_M is
  23.8, 21.8 and 24.5 us and tau_H 14.7, 14.0 and 14.4 us.
- Wake-up at 200 pA: HOLD falls 63, 79 and 48 us after PD release, and every bias line is inside its band (VR and VU
  0.5 mV, VG, VH and VCL 5 mV) 92, 91 and 69 us after it. One microsecond before HOLD falls VCL is 5.3 mV above its
  final value at ff, just outside its band; every other line is inside. Over 20 fixed-seed mismatch samples at tt
  the wake-up reads 301 to 677 us, two samples over 500 us (the row is open, see the design notes), and V(H) - V(C)
  of the dim edge pixel 4.16 to 5.20 UT.
- Two abutted macros: edge ratio at the seam 1.519, 1.516 and 1.515 against 1.519, 1.516 and 1.516 inside either
  macro; in uniform light over 8 mismatch samples the step across the seam is at most 0.79 of the largest step
  between neighbours inside a macro.
- Dark bar: recovery at 2 nA 177, 197 and 143 us and at 200 pA 764, 743 and 641 us; peak V(C) of pixel 8 0.80, 0.90
  and 0.65 V at 2 nA, and 0.54, 0.55 and 0.48 V at 200 pA.
- Readout alone, drawn and extracted: VCAS 0.63, 0.74 and 0.47 V. The outputs of the 2:1 edge at 2 nA sit at 0.16
  to 0.24 nA.
- Scanner's share of the power-down current 0.35, 0.25 and 1.52 nA. Settling of the pin after the select edge of
  pixel 8: 19.3, 13.6 and 17.4 us. Scanner flow: setup slack 6.87 ns, hold slack 0.28 ns, no violation.
- Area, reported only: array 9,196.9 um2, bias 21,221.5 um2, readout 1,451.9 um2, whole macro 61,233 um2 (237.44 um
  by 257.89 um), hexagonal tile array 59,189 um2 (273.2 um by 216.65 um, 541 um2 per tile).

## How to run

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, Python 3 with pip, and `signoff`, the
project's sign-off tool. The Python packages that the project imports (numpy, scipy, matplotlib, pytest and the
KLayout module) are installed by `make` itself, at the versions pinned in `requirements.txt`, into the `python3` on
the path, which every target and every bench script uses. Only a `signoff run` whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, `make` and then `make test` do all the set-up.

| Command | What it does |
|---|---|
| `make` | installs the pinned Python packages, checks the tools, builds everything and runs `signoff run` on each configuration in `signoff/`, side by side, printing each log and `signoff/pending` |
| `make test` | builds, runs the unit tests (`make unit`), then signs off as `make` does; CI (`.ci/run`) calls this |
| `make build` | installs the Python packages, checks the tools, and builds the scanner netlist, the bench clocks, the layouts of the array, bias and readout, the routed scanner (the flow) and the whole macro with its LEF abstract and LVS reference into `build/` |
| `make macro` | assembles the whole macro from the built blocks and the routed scanner, writes its LEF abstract with Magic and its LVS reference |
| `make unit` | runs the measurement, model and table tests with pytest and the scanner's Icarus testbenches on the RTL |
| `make logic` | runs the scanner's model testbench and reset test in Icarus on the RTL and on the gate netlist, as the `logic` bench does (logs in `build/logic/`) |
| `make flow` | takes the scanner through the stock OpenROAD flow into `build/flow/` and prints its slack and violations, as the `flow` bench does |
| `make records` | draws the model's long records (edge ratio from 20 pA to 200 nA, all 16 codes through the edge and flat stimuli, the spatial response and fitted lambda at each code) into `doc/records/`, from the model parameters of the last `make` run (`SIGNOFF_RUN=` names another run's folder); it stops with a message when there is no such run |
| `make datasheet` | runs `make records`, draws the datasheet's curves and writes its generated tables from the same run |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges, outside CI (see `doc/crossings.rst`) |
| `make doc/array_layout.png` (`bias`, `readout`, `newlume`) | draws the picture of a block's or the macro's layout |

While designing, one bench at one corner is run with `signoff sim signoff/newlume.toml BENCH --corner tt_1v80_27c`.
