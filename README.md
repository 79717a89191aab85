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
| pixel | `cells/pixel.spice` | cone conveyor, HC leak, feedback mirror (beta = 2), PMOS output pair with its Iu tail, clamp, power-down hold |
| cone network | `cells/cone_network.spice` | 15 NMOS diffusors between neighbouring cone nodes, gate VG |
| HC network | `cells/hc_network.spice` | 15 NMOS diffusors between neighbouring HC nodes, gate VH |
| bias | `cells/bias.spice` | beta multiplier on res_high_po, PD-gated start-up, power-down switches, translinear replicas, DG and DH decode, hold timer |
| readout | `cells/readout.spice` | 16 steering pairs, dump-line diode, 1:1 low-voltage cascode NMOS mirror to IOUT |
| scanner | `rtl/scanner.sv` | 4-bit counter, one-hot select, frame strobe, one blank frame after power-down |
| array, macro | `benches/levels/` | the 16-pixel array and the top level, included by the benches |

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

RESULTS_TABLE

## How to run

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, Python 3 with numpy, scipy and pytest, the
sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds everything (scanner netlist, bench clocks) and runs `signoff run` on each configuration in `signoff/` |
| `make test` | builds, runs the measurement tests and the scanner's Icarus test, then runs signoff on each configuration and prints `signoff/pending`; CI (`.ci/run`) calls this |

While designing, one bench at one corner is run with `signoff sim signoff/newlume.toml BENCH --corner tt_1v80_27c`.
