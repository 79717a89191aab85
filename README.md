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
 PH[15:0] --> ARRAY (16 pixels, cone network, HC network) --OUT[15:0]--> READOUT --> IOUT
                 ^ VR VU VG VH VT VCL HOLD                                  ^ SEL[15:0]
 DG[1:0] DH[1:0] |                                                          |
 PD ---------> BIAS (beta multiplier, start-up, power-down, replicas)     SCANNER <-- CLK RST_N PD
                                                                            +--> FRAME
```

| Block | File | Contents |
|---|---|---|
| pixel | `cells/pixel.spice` | cone conveyor, HC leak, feedback mirror (beta = 2), PMOS output pair with its Iu tail, 330 fF cone capacitor, clamp, hold switch to the clamp level |
| cone network | `cells/cone_network.spice` | 15 NMOS diffusors between neighbouring cone nodes, gate VG |
| HC network | `cells/hc_network.spice` | 15 NMOS diffusors between neighbouring HC nodes, gate VH |
| bias | `cells/bias.spice` | beta multiplier on res_high_po, PD-gated start-up, power-down switches, translinear replicas, DG and DH decode, clamp-level follower, VG pre-charge, hold timer |
| readout | `cells/readout.spice` | 16 steering pairs, dump-line diode, 1:1 low-voltage cascode NMOS mirror to IOUT |
| scanner | `rtl/scanner.sv` | 4-bit counter, one-hot select, frame strobe, one blank frame after power-down |
| array | `cells/newlume_array.spice`, `layout/newlume_array.py` | the 16 pixels and both networks; drawn by a klayout.db script with a dummy pixel at each end, and simulated from its extraction in every bench |
| macro | `cells/newlume.spice` | the top level that joins the array, bias, readout and scanner, included by the benches |
| model | `model/` | the node equations of the row with the clamp and the output law (numpy, scipy), the block simulations that give its parameters at each corner, and its long records |
| scanner testbenches | `tb/`, `tools/logic_bench.py` | a self-checking testbench around a reference model and a reset test, in Icarus on the RTL and the gate netlist |
| scanner flow | `flow/` | the scanner through the kit's stock OpenROAD flow, slow and fast corners with a 5% derate |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one domain |
| PH[15:0] | analog in | photodiode cathodes, photocurrent sinks from here |
| IOUT | analog out | selected pixel's current, sunk from the pin, 0.3 to 1.2 V |
| PD | in | power-down, high = off |
| CLK, RST_N | in | scan clock (10 kHz for 100 us per pixel), asynchronous reset |
| DG[1:0], DH[1:0] | in | cone and HC diffusivity codes, g = 0.02, 0.06, 0.10, 0.14 and h = 1.1, 1.2, 1.3, 1.4 (default DG = 2, DH = 2) |
| FRAME | out | high while pixel 0 is read |

## Layout

The 16-pixel array (pixels and both diffusor networks) is drawn by `layout/newlume_array.py`, a klayout.db script,
with a dummy pixel at each end, every cone and HC diffusor in one orientation, the mirror copies stacked beside their
input and the H-side pair device over the C-side chain. It is 237.4 um by 41.2 um (9778.5 um2, reported only) at a
pixel pitch of 12.9 um. The scanner is routed as a block of its own by the OpenROAD flow (60 um by 60 um,
`doc/scanner_layout.png`). The bias and readout are not drawn yet.

![array layout](doc/array_layout.png)

## Results

Every figure below is from one run: the CI job of revision e482355 (`.ci/run` in a fresh clone with an empty HOME and
an unwritable copy of the shared folder beside it, which calls `make test` and so `signoff run` on
`signoff/newlume.toml` and `signoff/newlume_array.toml`; 8 min 4 s on 8 cores). The tables were written from that
run's `spec/values.csv` by `tools/results_table.py`, and the datasheet's tables, records and curves come from the
same run. The macro ends SIGNOFF OPEN, with everything that fails listed in `signoff/pending`, and the drawn array
ends SIGNOFF PASS (zero DRC errors in KLayout and Magic, an LVS match, and its edge row on the extraction).

The source column says what each figure is simulated on. "extracted" is the whole macro with the array from its
extraction (Magic, capacitance only) and the bias, readout and scanner from their netlists, which signoff labels
"on the schematic"; "schematic" is one block alone; "model" is the node-equation model against the transistors'
edge deck; "logic" is the scanner in Icarus and in the OpenROAD flow. The scanner is simulated as synthesised
sky130_fd_sc_hd cells in the macro benches. The fixed-pattern row is 20 fixed-seed mismatch samples at tt.

All four planted faults are caught: the cone diffusor gates tied to the HC line at the macro top fail the edge row;
the bias replica leg of the default HC code drawn at the width of the DH = 0 leg fails the code row (and moves the
model's h at that code from 0.96 to 0.69 and its lambda from 0.032 to 0.023, in a `signoff sim` of the model bench
at tt on a patched copy); FRAME registered one clock late fails the scanner's testbench; and one HC diffusor drawn
with its gate on the cone line fails LVS of the array.

| Row | Limit | Unit | Source | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | Status |
|---|---|---|---|---|---|---|---|
| Edge contrast ratio, bright-side over dim-side edge pixel, 2:1 step at 2 nA mean | at least 1.3 |  | extracted | 1.402 | 1.388 | 1.394 | met |
| Difference of the outputs four pixels from a 0.4 to 4 nA step and from the row ends | at most 15 | % | extracted | 5.215 | 5.572 | 4.958 | met |
| Variation of the edge contrast ratio over means of 200 pA, 2 nA and 20 nA | at most 20 | % | extracted | 1.983 | 2.141 | 5.482 | met |
| Variation of the edge contrast ratio over means from 100 pA to 50 nA | at most 20 | % | extracted | 2.205 | 2.224 | 7.494 | met (stretch) |
| Fixed-pattern noise, rms over the row as a share of its mean, uniform 1 nA, no trim | at most 10 | % | extracted | worst 5.962 of 20 |  |  | met |
| Fixed-pattern noise, stretch | at most 5 | % | extracted | worst 5.962 of 20 |  |  | missed (stretch) |
| Power-down release until every pixel output is within 5% of its final value, 200 pA | at most 500 | us | extracted | 372.1 | 372 | 314 | met |
| Supply current in power-down, dark | at most 100 | nA | extracted | 0.8847 | 0.6826 | 2.425 | met |
| Supply current, active, 20 nA mean | at most 10 | uA | extracted | 1.462 |  |  | met |
| Whole macro woken from power-down and scanned: edge contrast ratio read at the output pin, 2:1 step at 2 nA mean | at least 1.3 |  | extracted | 1.397 |  |  | met |
| Scanned frame at 2 nA, 100 us per pixel: largest error of the pin current against each pixel's own output | at most 5 | % | extracted | 0.1844 | 0.2334 | 0.2038 | met |
| Stability of the cone, horizontal-cell and mirror loop: overshoot of V(C) of pixel 8 after a 20% uniform light step at 2 nA | at most 25 | % | extracted | 17.33 | 20.93 | 14.81 | met |
| Start-up of the self-biased current reference after a 1 ms supply ramp and after power-down release | at most 100 | us | schematic | 2.986 | 4.294 | 2.316 | met |
| Model against transistors, edge contrast ratio, same corner | at most 10 | % | model | 1.49 | 2.953 | 0.8347 | met |
| Scanner self-checking bench failures | at most 0 |  | logic | 0 |  |  | met |
| Scanner outputs unknown after reset | at most 0 |  | logic | 0 |  |  | met |
| Scanner worst setup slack, slow and fast corners | at least 0 | ns | logic | 6.8 |  |  | met |
| Scanner worst hold slack, slow and fast corners | at least 0 | ns | logic | 0.2816 |  |  | met |
| Scanner routing, DRC and antenna violations | at most 0 |  | logic | 0 |  |  | met |
| Largest error of g over the four DG codes and of h over the four DH codes against their listed values | at most 10 | % | schematic | 4.184 | 6.499 | 5.014 | met |
| Phase margin of the cone, horizontal-cell and mirror loop of one pixel at 133 pA | at least 60 | deg | schematic | 102.1 | 101.6 | 102.4 | met |
| Recovery of pixel 8 to 5% of its output within one scan slot after a 1 ms dark bar, at 2 nA and at 200 pA | at most 100 | us | extracted | 762.2 | 729.7 | 671.3 | pending |
| Readout alone: pin current against the selected pixel's current at 0.05 and 1 nA, settled | at most 1 | % | schematic | 0.4335 | 0.3829 | 0.534 | met |
| Clamp current of a pixel at 133 pA as a share of its conveyor current, settled | at most 1 | % | schematic | 0.01454 | 0.0003496 | 0.7612 | met |
| V(H) - V(C) of the dim edge pixel 7, settled after wake-up at 200 pA, in thermal voltages | at least 4 | UT | extracted | 4.402 | 4.198 | 4.749 | met |
| Lowest cone node voltage in power-down with 20 nA on every pixel | at least -0.1 | V | extracted | -0.003297 | -0.00384 | -0.003135 | met |
| Edge ratio of a 2:1 step at 2 nA, DG = 0 and DH = 3 | at least 1.3 |  | extracted | 1.505 |  |  | met |
| Edge ratio of a 2:1 step at 2 nA, DG = 3 and DH = 0 | at least 1.3 |  | extracted | 1.275 |  |  | pending |
| Flat difference of a 0.4 to 4 nA step, DG = 0 and DH = 3 | at most 15 | % | extracted | 7.766 |  |  | met |
| Flat difference of a 0.4 to 4 nA step, DG = 3 and DH = 0 | at most 15 | % | extracted | 3.08 |  |  | met |

The drawn array alone, with the bias schematic, bench photodiodes and a diode load on each output:

| Row | Limit | Unit | Source | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | Status |
|---|---|---|---|---|---|---|---|
| Edge contrast ratio of the extracted array, bright-side over dim-side edge pixel, 2:1 step at 2 nA mean | at least 1.3 |  | extracted | 1.401 | 1.387 | 1.393 | met |

Other figures of the same run, each at tt, ss and ff:

- Model (parameters from block simulations at each corner): edge ratio 1.381, 1.347 and 1.405 against 1.402, 1.388
  and 1.394 on the extracted array; fixed-pattern noise at 1 nA from the kit's mismatch coefficients, worst of 20
  rows, 5.05, 5.28 and 4.45% (the transistors' fpn bench, worst of 20 at tt, 5.96%); output noise of one pixel,
  an estimate from .noise over 1 Hz to 10 kHz with the photocurrent's shot noise, 1.38, 1.45 and 1.75 pA rms
  (0.29, 0.29 and 0.28% of the output).
- Loop of one pixel at 133 pA, three real poles fitted to the AC loop gain: DC gain 2.03, 2.01 and 2.03; slow pole
  (C) 332, 301 and 336 us; the M and H poles fit as a pair at 35, 33 and 34 us. From the operating point, tau_M is
  35.6, 32.9 and 36.1 us and tau_H 22.6, 21.1 and 22.4 us.
- Bias lines after PD release, last time more than 2 mV from final: VR 129, 254 and 64 us; VG 154, 289 and 84 us;
  VU 59, 104 and 41 us; VT 23, 34 and 15 us.
- Dark bar: peak V(C) of pixel 8 0.82, 0.94 and 0.66 V at 2 nA, and 0.48, 0.50 and 0.43 V at 200 pA.
- Scanner's share of the power-down current 0.35, 0.25 and 1.52 nA. Settling of the pin after the select edge of
  pixel 8: 33.5, 28.6 and 28.6 us. Scanner flow: setup slack 6.80 ns, hold slack 0.28 ns, no violation.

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
| `make build` | installs the Python packages, checks the tools, and builds the scanner netlist, the bench clocks and the layouts of the array, bias and readout into `build/` |
| `make unit` | runs the measurement, model and table tests with pytest and the scanner's Icarus testbenches on the RTL |
| `make logic` | runs the scanner's model testbench and reset test in Icarus on the RTL and on the gate netlist, as the `logic` bench does (logs in `build/logic/`) |
| `make flow` | takes the scanner through the stock OpenROAD flow into `build/flow/` and prints its slack and violations, as the `flow` bench does |
| `make records` | draws the model's long records (edge ratio from 20 pA to 200 nA, all 16 codes through the edge and flat stimuli, the spatial response and fitted lambda at each code) into `doc/records/`, from the model parameters of the last `make` run (`SIGNOFF_RUN=` names another run's folder); it stops with a message when there is no such run |
| `make datasheet` | runs `make records`, draws the datasheet's curves and writes its generated tables from the same run |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges, outside CI (see `doc/crossings.rst`) |
| `make doc/array_layout.png` (`bias`, `readout`) | draws the picture of a block's layout |

While designing, one bench at one corner is run with `signoff sim signoff/newlume.toml BENCH --corner tt_1v80_27c`.
