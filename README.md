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
sky130_fd_sc_hd cells, and the measurement scripts are Python with numpy.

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one domain |
| PH[15:0] | analog in | photodiode cathodes, photocurrent sinks from here |
| IOUT | analog out | selected pixel's current, sunk from the pin, 0.3 to 1.2 V |
| PD | in | power-down, high = off |
| CLK, RST_N | in | scan clock (10 kHz for 100 us per pixel), asynchronous reset |
| DG[1:0], DH[1:0] | in | cone and HC diffusivity codes, g = 0.05 to 0.2 and h = 0.7 to 1.2 (default DG = 1, DH = 2) |
| FRAME | out | high while pixel 0 is read |

## Results

Every figure below is from one run: the CI job of 2026-12-20 (`.ci/run` in a fresh clone with an empty HOME, which
calls `make test` and so `signoff run signoff/newlume.toml`; 10 min 14 s on 8 cores), on the sources of this
revision before this table was written in. A second CI run on this revision gave the same figures. It ends
SIGNOFF OPEN: everything that fails is listed in `signoff/pending`. All figures are from the schematic
(transistors with estimated wire loads), since no block is drawn yet, and the whole-macro benches (scan, active,
sleep and every static bench) simulate the scanner as synthesised sky130_fd_sc_hd cells. The planted fault
(cone diffusor gates tied to the HC line) fails the edge row, as it must.

| Row | Limit | Unit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | Status |
|---|---|---|---|---|---|---|
| Edge ratio, 2:1 step at 2 nA | at least 1.3 |  | 1.385 | 1.36 | 1.382 | met |
| Flat difference, 0.4 to 4 nA step | at most 15 | % | 4.643 | 4.595 | 4.75 | met |
| Contrast variation, 0.2 to 20 nA | at most 20 | % | 1.837 | 1.918 | 5.438 | met |
| Contrast variation, 0.1 to 50 nA (stretch) | at most 20 | % | 2.052 | 2.025 | 7.983 | met (stretch) |
| Fixed-pattern noise, 1 nA, 20 samples | at most 10 | % | worst 4.327 of 20 |  |  | met |
| Fixed-pattern noise (stretch) | at most 5 | % | worst 4.327 of 20 |  |  | met (stretch) |
| Wake-up at 200 pA | at most 500 | us | 1428 | 1532 | 1079 | pending |
| Power-down current, dark | at most 100 | nA | 0.7879 | 0.5988 | 2.269 | met |
| Active current, 20 nA | at most 10 | uA | 0.8677 | (tt only) | (tt only) | met |
| Scanned edge ratio at the pin | at least 1.3 |  | 1.353 | (tt only) | (tt only) | met |
| Scanned frame error | at most 5 | % | 1.312 | 1.077 | 0.7805 | met |
| Loop overshoot, 20% step | at most 25 | % | 153.7 | 172.9 | 134.5 | pending |
| Reference start-up | at most 100 | us | 2.775 | 3.985 | 2.13 | met |
| Model against transistors | at most 10 | % | not run | not run | not run | pending, not built |
| Scanner bench failures | at most 0 |  | not run | not run | not run | pending, not built |
| Scanner unknown outputs after reset | at most 0 |  | not run | not run | not run | pending, not built |
| Scanner setup slack | at least 0 | ns | not run | not run | not run | pending, not built |
| Scanner hold slack | at least 0 | ns | not run | not run | not run | pending, not built |
| Scanner routing violations | at most 0 |  | not run | not run | not run | pending, not built |
| g and h over all codes (project row) | at most 10 | % | 3.612 | 5.664 | 5.303 | met |
| Loop phase margin at 133 pA (project row) | at least 60 | deg | 60.88 | 60.61 | 62.68 | met |
| Recovery after a dark bar (project row) | at most 100 | us | 400.8 | 471 | 216.1 | pending |
| Readout gain error, 0.05 and 1 nA (project row) | at most 1 | % | 0.4335 | 0.3829 | 0.534 | met |

Other figures of the same run: the scanner's share of the power-down current is 0.25 to 1.5 nA (sleep bench,
`scanner_na`), and the reference's start-up branch carries under 1 fA in power-down (`startup_na`).

## How to run

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, Python 3 with numpy, scipy and pytest, the
sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds everything (scanner netlist, bench clocks) and runs `signoff run` on each configuration in `signoff/` |
| `make test` | builds, runs the measurement tests and the scanner's Icarus test, then runs signoff on each configuration and prints `signoff/pending`; CI (`.ci/run`) calls this |

While designing, one bench at one corner is run with `signoff sim signoff/newlume.toml BENCH --corner tt_1v80_27c`.
