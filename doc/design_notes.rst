Design notes
============

Each entry is a failure met while building the first cut of the macro, with its cause and the fix. Figures are
from single-bench runs at the corner named (``signoff sim signoff/newlume.toml BENCH --corner CORNER``) unless
another run is named.

Pixel and networks
------------------

- **Output pair balance far too low.** With equal-looking pair devices the uniform-light output was 0.7 of Iu, a
  balance K of about 0.4 against the 4 of the plan, because the H-side gate sits 5 to 6 UT above the C-side gate.
  The H side was widened to W=12 L=2 and the C side made W=0.42 L=80 as four L=20 devices in series, and the
  VU level was lowered so that V(H) - V(C) is near 4.5 UT in uniform light. The edge ratio at tt rose from 1.17
  to 1.38. The lower VU leaves the dim edge pixel of the wake bench at 3.6 UT at ss (85 mV at 0 C), where the
  conveyor carries about 97% of its saturated current, which we accept for now.
- **Scanned edge ratio fell with a larger balance.** Raising K further (a C-side device of L=120 and VU 15 mV
  lower) lifted the edge bench to 1.39 at tt, but the scanned ratio fell to 1.28 with a 5.4% pin error, because
  the smaller output current (0.2 nA) left the bus 65 us to settle after the select edge of pixel 8. The C side is
  back at L=80 and Iu is raised to about 2 nA, so the outputs sit near 0.27 nA.
- **No model for long devices.** A pfet of L=50 has no bin in the kit's models (they stop at L=20), and ngspice
  stopped with "could not find a valid modelname". Long devices are series stacks of L=20 or less.
- **Clamp could not be biased.** A PMOS clamp from C to vss, with its bulk at vdd or at its source, needed a gate
  below vss to conduct at V(C) near 0.5 V. The clamp is now an NMOS diode from C to the VCL level, which the bias
  block makes as a second copy of its V0 level so that clamp currents do not move V0.
- **Loop overshoot of 155% (open).** After the 20% light step V(C) of pixel 8 first falls 2.5 times its final
  change. The mirror node M carries three 16 um2 PMOS gates, so M, not C, is the slow node and the cone node takes
  the step before the feedback does. The AC loop gain of one pixel at 133 pA gives 61 degrees at tt, so the loop
  does not ring, but the locked overshoot row is missed. Making C dominant needs either much smaller mirror devices,
  which the fixed-pattern budget forbids, or more capacitance on C, which slows wake-up.

Bias
----

- **VU replica in moderate inversion.** A leak copy at 128 Ia (86 nA) ran at 56 mV per e-fold, which put h off by
  -12% to +9%. The VU and VH replicas moved to a second level V1 above V0, at about 2.7 nA per copy.
- **Level loop oscillated.** A flipped-follower loop that held V1 at V0 + UT ln 32 first left its copies in
  triode, then rang with two high-impedance nodes. It was replaced by a diode with a bleed current, at the cost of
  N no longer being set by a current ratio alone.
- **g read 12 to 22% high.** In the kit's model the source slope of a diffusor is about 31.5 mV per e-fold, not
  kT/q, so a diffusor with 40 mV across it carries more than the ratio of the saturated replicas. The g legs are
  16% longer and the h legs 3% narrower. The codes bench then reads every code within 3.6% at tt.
- **Codes bench in moderate inversion at ss.** Bench conveyor copies held at fixed 0.28 and 0.33 V gave g 23%
  high at ss, where V0 is 0.33 V. The bench levels now follow V0.
- **Start-up pull-up too strong.** A single W=0.42 L=20 pull-up gave 0.3 to 0.86 uA into the detector. A stack
  of eight, gated off by PD, gives about 67 nA.
- **Wake-up of 1.4 ms at 200 pA (open).** After PD release every bias line starts at its rail and is charged by
  nA legs. The tail line VT alone takes about 300 us into the 16 tails. The wake bench reads 1397 us at tt against
  500 us. A wake boost on the bias lines is not designed yet.

Readout and scanner
-------------------

- **Pin current rang by 100%.** Trapezoidal integration rang on the pin node when ngspice took microsecond steps.
  Every run now uses Gear integration (``[spice] options`` in the configuration).
- **Gain error of 1.2% at 50 pA.** The input cascode ran in triode at low current, so the two mirror devices saw
  different drain voltages. VCAS was lowered and the main devices made L=20. The error is now 0.2 to 0.5%.
- **Gain error of 1.4% at ff 70 C.** Junction leakage of the 17 diffusions on the bus (about 1.4 pA) was lost
  from the pin. Sixteen matching junctions on the mirror output node now add the same leakage back.
- **Scanner skipped states.** With Gear integration ngspice took a whole 5 ns clock edge in one step and the
  flops kept their state. The counter went from 7 to 12 in a scanner-only deck, and in the first scan bench pixel 0
  stayed selected for 3 ms. The bench clocks are now PWL sources with a corner every 0.1 ns through each edge and
  3 ns after it, written by ``tools/clock_pwl.py`` into ``build/stimulus/``.
- **Pin error read across the select edge.** The first scan measure averaged each slot's last fifth up to the next
  select edge, where the switches' charge injection gave the pixel currents a spike, and read errors of 7 to 12%.
  The window now runs from 75% to 95% of the slot, and the error at ff fell to 0.8%.
- **Wrong pin order from write_spice.** Yosys writes pins in the order of the Verilog stubs, not of the kit's
  SPICE, so ``tools/spice_ports.py`` reorders them by name and ties the power pins.
- **Readout settling of 58 to 67 us (open).** A 0.36 to 0.24 nA step settles to 5% in 58 to 67 us against the
  40 us budget line. The bus carries 64 fF of wire and about 90 fF of gate from the 16 um2 mirror pair.

- **Wake-up failed to converge at ss.** With light on during power-down, every cone node floated to -0.29 V,
  forward-biasing its photodiode, and ngspice stopped with "timestep too small" shortly after PD release (the
  same run with a linear 85 fF capacitor in place of the kit's photodiode converged). Each pixel now has a hold
  device that grounds C while a hold line is high. The bias block raises that line in power-down and keeps it up
  for about 100 us after release, until a bias leg has charged a MOS capacitor past an inverter's threshold.

Benches
-------

- **All outputs equal in the edge bench.** The shared bench include set every photocurrent weight to 1 after the
  deck had set them, and the last ``.param`` wins. The include now comes before the stimulus in every deck.
- **Step bench crawled.** The 1 GH loop-break inductor of the loop-gain pixel stayed in the transient. The break
  is closed with ``alter`` after the AC run.
- **Settling read on a stepping record.** Device currents alternated between two values on successive time
  points, so the last sample was no final value. The settling measure now takes the mean over the last 2% of the
  record as the final value, and the runs use Gear integration.
