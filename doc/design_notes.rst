Design notes
============

Each entry is a failure met while building the macro, with its cause and the fix. Figures are from single-bench
runs at the corner named (``signoff sim signoff/newlume.toml BENCH --corner CORNER``, on a copy of the tree with the
change applied) unless another run is named. Where a row is still missed, its three recorded attempts are listed
with their figures.

Pixel and networks
------------------

- **Output pair balance far too low.** With equal-looking pair devices the uniform-light output was 0.7 of Iu, a
  balance K of about 0.4 against the design value of 4, because the H-side gate sits 5 to 6 UT above the C-side gate.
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
- **Loop overshoot of 135 to 173% in the first cut (now met).** After the 20% light step V(C) of pixel 8 first
  fell 2.5 times its final change. The mirror node M carried three 16 um2 PMOS gates, so M and H were as slow as C
  and the cone node took the step before the feedback did. Three changes were needed:

  1. A 330 fF capacitor on C (an NMOS with its gate on VDD, so the channel stays inverted whatever V(C) is), the
     mirror at 8 um2 (W=1 L=8) and the H-side pair gate at 12 um2 gave 54.9% at tt. Two causes remained. The W=1
     L=8 mirror ran in moderate inversion at 0.66 nA (gm/Id fell from 23 to 17.5 per volt between 133 pA and 2 nA),
     so M did not speed up with the light as C did, and the overshoot grew with the level (5.3% at 133 pA, 16.7% at
     2 nA, 25.5% at 8 nA for one pixel). The 16 conveyor gates also pulled VR down by 2.5 mV during the step, so 16
     pixels on one bias read 45.7% where one pixel read 18.7%.
  2. The replica legs and their level diodes were scaled by 8 together (V0 and V1 stay put), and the mirror was
     redrawn at the same area as W=4 L=2, which stays in weak inversion: 17.9% at tt, 22.1% at ss, 14.6% at ff.
     Ideal bias lines gave 12.4% at tt, and only VR mattered (12.3% with VR alone ideal).
  3. VR got twice the current again (64 conveyor copies): 15.5, 18.6 and 12.9% on the schematic. With the array
     extracted the CI run of revision e482355 read 17.3, 20.9 and 14.8% (tt, ss, ff).

  A larger capacitor (W=6 L=10) gave 9.1% at tt and 12.8% at ss but a wake-up of 486 us, so 330 fF was kept. The
  step bench now prints the poles fitted to the loop gain at 133 pA and the node time constants from the operating
  point. At tt the fit gives 334 us for C and a pair of 34 us for M and H (ratio 9.7), and the operating point gives
  tau_M = 35.6 us and tau_H = 21.7 us. tau_H is 0.61 of tau_M rather than the half that the loop budget asks for,
  because the H-side pair gate is already at its 12 um2 matching floor; the overshoot row held with 4.1 points to
  spare at ss in the CI run of revision e482355.

- **Wake-up of up to 571 us over mismatch (now met).** Eight fixed-seed mismatch samples of the wake bench at tt
  read 417 to 571 us, six over 500 us, although the three corners read 493, 458 and 409 us. The dim edge pixel 7
  settles last, with its cone node's own pole, and mismatch that leaves it less conveyor current slows it further.
  The cone capacitor went from W=4 L=10 (about 330 fF) to W=4 L=5.2 (about 160 fF), which moves the loop's slow
  pole at 133 pA from 332, 301 and 336 us to 209, 190 and 209 us (tt, ss, ff). The mirror shrank to W=4 L=1.32
  (5.3 um2 each) and the H-side pair gate to W=12 L=0.55 (6.6 um2), shortened rather than narrowed, which keeps the
  loop at tau_C / tau_M of 8.75, 8.74 and 8.55 and tau_H / tau_M of 0.618, 0.643 and 0.589. The shorter H side
  raises the balance K, so the edge ratio rose to about 1.52 and the outputs of the 2:1 edge at 2 nA fell from
  about 0.49 to 0.21 nA. The V1 diode went from 5 to 4 copies (VU about 7 mV higher) for conveyor headroom. The
  wake bench over 20 samples at tt then reads 313 to 492 us (sigma 54 us) and the dim edge pixel's V(H) - V(C)
  4.43 to 5.37 UT in the CI run of revision a4ff3ac. The wake row has under 2% of room in its worst sample.
- **Wake-up over a new set of mismatch samples (open).** The abutment pins added three devices to the array (the
  CL link and one more diffusor in each layer), so the 20 fixed-seed samples draw each device's mismatch anew and
  form a different set of dies. On that set the wake row reads 301 to 677 us at tt with two samples over 500 us
  (622 and 677 us), while V(H) - V(C) of the dim edge pixel reads 4.16 to 5.20 UT and the nominal run is unchanged
  (368 us, 4.80 UT) (``signoff sim signoff/newlume.toml wake --corner tt_1v80_27c`` on revision 94c9970, and the
  same figures in the CI run of revision a324cbe). In both
  late samples the dim edge pixel's final output is about 20% under the nominal one (0.124 and 0.127 nA against
  0.155 nA), it overshoots by 20% instead of 10%, and the overshoot decays with a time constant of about 325 us
  instead of 200 us: the same slow tail as below, in dies whose mismatch gives pixel 7 a higher local contrast.
  The 313 to 492 us of the earlier samples was a fortunate draw. A V1 diode of three copies instead of four raised
  the headroom by 0.41 UT (4.35 to 5.74 UT over the samples) but took the worst sample to 704 us with three over
  500 us, so the headroom is not what sets the tail, and it was not kept. The row stands in ``signoff/pending``.
- **Wake-up bound by the dim edge pixel's slow tail.** After HOLD falls every output is within about 10% of its
  final value by 200 us, but V(C) of pixel 7 then creeps up by about 4 mV over the next millisecond while V(C) of
  pixel 6 falls by about as much, and out7 follows with a time constant of about 400 us. Cutting 15 fF from C
  (W=4 L=4.8) took the wake-up at tt from 380 to 360 us, so the tail scales with the capacitance on C. Raising
  the hold level by 24 mV (the VCL sink cut from eight W=1 L=1 diodes to one) moved it from 380 to 389 us, so the
  level that C starts from is not what sets it. Less capacitance is bought with overshoot (below).
- **Overshoot of 25.5% at ss with the smaller capacitor (now met).** With the cone capacitor at W=4 L=5.5 and the
  bias as it stood, the step bench read 22.6, 25.5 and 19.9% (tt, ss, ff) against 25%, while the pole ratios
  predicted under a point more than before. Holding single bias lines with 10 nF in copies of the ss deck showed
  that VR accounted for 5.4 points, VU for 1.2, and VH and VG for 0.9. Wiring on M (4.4 fF) and H (6.7 fF) did not
  shrink with the devices, at +0.31 and +0.20 points per fF against -0.105 per fF on C. Four other attempts at ss
  (a mirror of L=1.2, a 40 fF capacitor from C to H, halved M and H wiring in the netlist, 1 pF more on VR) each
  missed another row or were not buildable. The bias's VR was then given 128 replicas on 20 legs (Bias), and the
  step bench reads 21.2, 23.9 and 19.6% with the capacitor at W=4 L=5.2. A further 5.4 pF on VR took only 0.6 points
  off at ss (schematic), so it was not kept.
- **Cone capacitor not drawn into the cone node.** With the shorter capacitor the top pad of XCAP ended below the
  row where the cone-node strip joins it, and LVS of the array reported a port c lacking two source or drain
  terminals. The strip now runs to the pad row of XCV.
- **Latch-up spacing at XPH.** The shorter mirror moved the n-tap down, and the top of XPH sat 14.97 um from it
  (Magic's LU.3). The n-tap is now held within 13.5 um of the top of XPH.
- **Loop margins over mismatch.** The step bench over 8 fixed-seed samples at tt
  (``signoff sim signoff/newlume.toml step --corner tt_1v80_27c --samples 8``) reads an overshoot of 18.0 to 24.7%
  (sigma 2.1 points), a cone pole of 204 to 232 us (sigma 10.6 us), tau_H / tau_M of 0.614 to 0.619 and a phase
  margin of 91.7 to 101.2 degrees. The overshoot and cone-pole rows are judged at the three corners, where they
  hold (23.9% and 209 us at their worst corners), but neither has room for the spread of every die at ss or ff:
  the loop row and the wake-up row pull on the same capacitance, and the wake-up row over 20 samples was given
  the room. At the crossing of ss with low resistors tau_H / tau_M reads 0.653 against 0.65 (``make crossings``,
  ``doc/crossings.rst``), which is listed in ``signoff/pending``. On the set of dies that the array's abutment
  devices draw, the same command (revision 2e3f7c7) reads an overshoot of 18.1 to 27.0% (sigma 3.2 points) and a
  cone pole of 184 to 268 us (sigma 27 us), so one die in eight is past both limits at tt, though the rows hold at
  every corner.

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
- **Wake-up of 1079 to 1532 us in the first cut (now met).** After PD release every bias line started at its rail
  and was charged by nA legs, VG last (within 5% only at 380 us) because half of its load is its own replica
  diodes. The hold then released C from 0 V, and the dim cone node overshot to 0.67 V against its final 0.39 V.
  The repair has four parts. The reference legs of pa and pb carry 8 times their old current (16 and 40 nA) while
  the PMOS legs keep their size, and the NMOS replicas and level diodes are multiplied by the same factor, so every
  line slews in tens of microseconds and keeps its level. The tail line has 16 times the bias. VG is tied to VR while
  HOLD is high and settles from above. During HOLD each cone node is tied to VCL, which now follows VR through a
  conveyor copy at 1/64 of a unit leg, so C starts where a pixel at about 200 pA sits, and the bias grounds VCL in
  power-down.
- **HOLD released before the lines were up.** With the pb leg at 8 times its current the hold timer released C
  35 us after PD, while VR was at 0.36 V, and C fell to -45 mV. The timer capacitor is three times larger (48 um2).
  The CI run of revision e482355 read 372, 372 and 314 us with the array extracted (tt, ss, ff). What is left is
  the dim edge pixel's own settling: pixel 7 carries about 21 pA of conveyor current and settles with a time constant of
  about 300 us, while the 330 fF that the loop row needs sits on its cone node.

- **Edge ratio fell to 1.317 at ss.** The smaller H-side gate and the new mirror moved the pair's balance, and the
  edge bench read 1.354, 1.317 and 1.356 (tt, ss, ff). The H-side device was redrawn at the same 12 um2 as W=12 L=1,
  which raises the balance K, and the tail current was doubled so that the outputs stay near 0.2 to 0.3 nA for the
  readout. The edge bench then read 1.418, 1.414 and 1.413 on the schematic.
- **Conveyor headroom of 3.55 UT at ss.** V(H) - V(C) of the dim edge pixel was 83.5 mV at 0 C. The V1 diode was
  cut from 8 to 5 copies, which lifts VU about 12 mV, and the wake bench reads 4.20 UT at ss, 4.40 at tt and 4.75 at
  ff. It is now the project row ``conveyor_headroom``.
- **Edge ratio of 1.28 at DG = 3 and DH = 0 (closed by a new code table).** The strongest cone coupling with the
  weakest HC coupling gives the lowest contrast of the code table. Three attempts, each on the extracted array at tt: the H-side device at
  W=12 L=1 read 1.280, at W=16 L=1 1.285, and at W=20 L=1 1.288. The pair already runs in its exponential region
  (outputs near 6% of Iu), so a larger balance only adds its last few percent, and the ratio is the network's own
  contrast raised to the PMOS slope factor. Reaching 1.3 at this code needs another code table or a steeper output
  law. DG = 0 with DH = 3 read 1.515, and both flat rows were met (7.7 and 3.0%). The code table was then chosen
  again (Bias): DG = 3 with DH = 0 is now g = 0.14 and h = 1.1, and reads 1.400, 1.384 and 1.393 (tt, ss, ff) on
  the extracted array, and the row holds at every corner.
- **Clamp current returned into a line that could not sink.** With VCL as a follower the clamps had only 67 pA to
  sink into, and V(C) of pixel 8 rose to 1.08 V in the 2 nA dark bar whatever the clamp's size (W=2 L=1 read 1.10
  V). A W=1 L=1 diode on VCL now sinks the clamp currents. A W=24 L=1 diode held V(C) to 0.73 V but pulled VCL down
  until the clamps carried 4.7% of x at ff 70 C, W=6 L=1 2.1%, W=3 L=1 1.3%, and W=1 L=1 0.76% with a peak of
  0.82 V. The clamp share is now the project row ``clamp_share`` (at most 1%, every corner).
- **Dark-bar recovery of 238 us at 2 nA and 763 us at 200 pA (open).** The row asks for 100 us. Three attempts at
  tt: the clamp into the follower line read 332 and 763 us, a stronger clamp into the same line 320 and 750 us, and
  the clamp into a sinking line 199 and 749 us with a 4.7% clamp share at ff 70 C, or 238 and 763 us at 0.76% as
  built. The loop row needs about 560 fF on C, and a dark pixel discharges at I - beta y, about a third of its
  photocurrent. A clamp that carries 1% of x in normal operation must swing C by ln(170) = 5.1 UT (source-driven) or
  7.2 UT/kappa (gate-driven) before it can take the 1.7x that the feedback of a dark pixel pushes in. Even the
  source-driven case leaves 75 fC to discharge, 110 us at 2 nA and ten times that at 200 pA, so the row is out of
  reach while the loop and clamp-share rows hold. With the present code table and default code the CI run of
  revision dee452f reads 212 to 280 us at 2 nA and 777 to 876 us at 200 pA.

  With the cone capacitor cut to about 160 fF (about 310 fF on C in all) the same argument leaves about 41 fC,
  about 60 us at 2 nA and about 600 us at 200 pA, so the 2 nA half is no longer out of reach by charge alone, but
  the 200 pA half still is. A fourth attempt made the clamp as strong as the clamp-share row allows (W=0.42 L=6.5,
  0.90% at ff) and read 185.5 us against 187.8 us at 2 nA at tt, so it was not kept: the recovery at 2 nA is set by
  the loop's slow cone pole, about three times the charge floor. The CI run of revision a4ff3ac reads 177, 197 and 143 us at
  2 nA and 764, 743 and 641 us at 200 pA.

- **Readout cascode bias from the wrong replica.** VCAS came from a W=2 L=8 m=8 device over a W=40 L=0.5 m=8
  diode, although its comment called it a copy of the W=0.5 L=1 readout cascode. It read 0.793, 0.871 and 0.678 V
  (tt, ss, ff), and with the bias block in the readout bench the gain error was 1.10% at tt and 1.68% at ff, all
  of it at 50 pA, where the input cascode left saturation. The readout bench had hidden this with a replica of its
  own. VCAS now comes from a W=0.5 L=1 copy of the cascode stacked on a wide diode, fed about 1 nA off the unit
  leg by two W=1 L=20 devices in series. The diode sets the mirror's V(DS) at 1 nA, so its width was chosen on
  the readout bench with the bias block (mirror still W=0.8 L=20): W=12 L=1 gave 0.63, 0.34 and 1.02%, W=48 L=1
  0.50, 0.25 and 1.00%, W=120 L=1 0.27, 0.12 and 0.66%, and W=60 L=0.5 0.55, 0.29 and 0.26% (its V(GS) is higher
  at the short length). It is drawn as W=20 L=1 m=6. A copy of the W=0.8 L=20 mirror input under the cascode was
  not tried again, since no VCAS from that stack keeps both devices 4 UT in saturation from 50 pA to 1 nA at
  ff 70 C.
- **Six of sixteen codes missed the edge row at ss.** The model's records gave 1.26 to 1.29 at DG = 3 with DH of 0
  or 1 at tt, and only 10 of 16 codes met an edge ratio of 1.3 with a flat difference under 15% at ss. The edge
  ratio rises with h and falls with g, and the flat difference rises with h. With the model's parameters from the
  three corners, the flat difference reaches 11% at h = 1.44, and a lowest code of h = 1.1 allows g up to 0.14 at
  an edge ratio of 1.34, both with the code errors of the codes bench. The table is now g = 0.02, 0.06, 0.10 and
  0.14 and h = 1.1, 1.2, 1.3 and 1.4, which widens the span of lambda from 6.9 to 8.8 times. Only the replica legs
  changed. The h legs are W = h / 0.0988 um at L=8. The g legs first kept their structure at a smaller width:
  a W=0.42 L=12.2 base leg gave g = 0.068 in place of 0.02, because the narrow PMOS carries far more per width.
  Every g leg is now W=1, with L=14.5 for the two switched legs. The base leg is two devices in series, which
  carry more than one device of twice the length: at L=14.5 each it gave 0.0229, and at L=16.6 each 0.0200.
  The codes bench reads every code within 0.7, 3.3 and 5.3% (tt, ss, ff).
- **Wake-up of 569 us at the first default code.** With the new table at DG = 1 and DH = 2 (g = 0.06, h = 1.3)
  the macro's wake bench read 569, 563 and 475 us (tt, ss, ff, bias extracted) against 500 us. Only the dim edge
  pixel 7 was late: it overshoots by about 19% and then settles with the cone node's slow pole, which scales with
  its conveyor current, and a higher-contrast code leaves that pixel less current. Over the codes tried at tt the
  wake time follows the edge ratio at about 1.5 us per 0.001 (1.40 gives 380 us, 1.457 465 us, 1.478 493 us,
  1.501 535 us, 1.527 569 us). A hold capacitor of half the size moved it by 4 us and a clamp level 22 mV higher
  by 4 us, so neither was kept. The default code is now DG = 2 and DH = 2 (g = 0.10, h = 1.3), the one code of the
  table that holds both the 1.45 edge target (1.476, 1.454 and 1.468 on the extracted array) and the wake-up row
  (493 us at tt and 458 us at ss). Both margins are small, and a code with a higher edge ratio wakes later.

- **Bias lines late at HOLD release (now met).** On the previous bias VR and VG came within 2 mV of their final
  values 187 and 212 us after PD release at tt and 344 and 384 us at ss, VU and VH took 118 us and VCL 309 us at ss,
  and the wake deck's band time (VR and VU within 0.5 mV, VG, VH and VCL within 5 mV) read 208, 373 and 108 us
  (tt, ss, ff). The causes and their fixes:

  1. VG was tied to VR while HOLD was high, about 90 mV above its own level, and its 128 replica gates (about
     2.6 pF, slewed by 8.6 nA at tt) pulled VR down. VG is now tied to VR only during a WAKE pulse of 31, 40 and
     24 us after PD release, made digital by two inverters. A tie driven by the analog ramp opened about 14 us
     after release, before VR was up, and VG then took 210 us at tt.
  2. The pa and pb legs are boosted while WAKE is high (W=6 L=1 and W=2 L=1 behind switches). A pb boost of W=4 L=1
     overshot VU by 75 mV, and a pa boost of W=2 L=1 left VG 172 mV low at ss when the tie ended.
  3. The 16 hold devices' channel charge kicked VCL to -0.22 V at release, and the 67 pA follower took 163, 308
     and 53 us to bring it back. VCL is now driven by a five-transistor buffer with a tail of twice Iref from a
     reference set by eight conveyor-copy followers. A tail of three times Iref made ss worse, so it was reverted.
  4. The hold timer's NMOS capacitor charged upward from 0 V and stayed in depletion (about 40 fF), so HOLD fell
     after 9 us. It is now precharged to VDD in power-down and discharged by a leg of Iref, so it stays inverted.
     A slow HOLD ramp (40 us) held VR 2 mV low through the array's hold line (24.7 fF to VR), so the edge is fast.
  5. VG's excess current during the tie raised V0 by about 0.7 mV per nA at ss. V0 got a bleed of ten unit legs
     from pa (XMV0 from 14 to 40 copies). A bleed from pbias lifted V0 by 8 mV at ss and took the conveyor
     headroom to 3.86 UT, and a single W=10 L=10 bleed carried only 2.4 unit legs.
  6. The cone nodes couple about 1 nA into VR through the 16 conveyor gates after release, which lifted VR by 1 to
     1.7 mV for 20 to 30 us with 64 replicas. VR now has 128 replicas on 20 legs and pa eight unit diodes. The same
     change took about 2.8 points off the step bench's overshoot at ss.
  7. In the drawing the timer node ran beside nb1 (7.6 fF) and kicked pa by 1.1 mV at release, so it was moved and
     the risers of nets that switch while the lines settle were spaced from their neighbours.

  With the pixel's smaller cone capacitor and the array's screened hold line (below), the CI run of revision
  a4ff3ac reads HOLD release at 62, 78 and 48 us and the band time of the row ``bias_lines_settled`` at 85, 91 and
  67 us (tt, ss, ff). One microsecond before HOLD falls every line is inside its band except VCL at ff, 5.3 mV
  above its final value, because the buffer sinks the held pixels' conveyor and mirror currents. A buffer tail of
  three or four times Iref took that to 4.0 or 2.9 mV but the band time at ss to 108 and 109 us, so the tail stays
  at twice Iref. The bias grew from 16,792 to 21,222 um2, and the active current at tt from 1.43 to 1.86 uA.
  Over the 20 mismatch samples of the wake row at tt in the same run the band time reads 74.8 to 93.7 us (85.0 us
  without mismatch), VCL 1.7 to 4.9 mV above its final value 1 us before HOLD falls, and VR -0.62 to +0.20 mV, so
  one sample has VR outside its 0.5 mV band at release. The band row is judged at the corners, where it holds, but
  at ss (91.2 us) a spread like that of tt would take some dies past 100 us.
- **Bias lines pushed out of their bands by the HOLD edge.** With the smaller cone capacitor the band time at ss
  read 114 us against 100, although every line was inside its band 1 us before HOLD fell at 80 us. The HOLD edge
  kicked VR by -11 mV and VU by -6 mV, and their recovery overshot VR by 1.0 mV and VU by 0.7 mV around 95 to
  105 us. In the array the hold and vr lines ran side by side on metal 2 (24.7 fF). The gate contacts of XCAP and
  XHD were swapped in the row, so the XCAP gate's vdd line now runs between hold and vr, and the band time at ss
  fell to 91 us (``signoff sim signoff/newlume.toml wake --corner ss_1v62_0c``, array redrawn).

Readout and scanner
-------------------

- **Pin current rang by 100%.** Trapezoidal integration rang on the pin node when ngspice took microsecond steps.
  Every run now uses Gear integration (``[spice] options`` in the configuration).
- **Gain error of 1.2% at 50 pA.** The input cascode ran in triode at low current, so the two mirror devices saw
  different drain voltages. VCAS was lowered and the main devices made L=20. The error is now 0.2 to 0.5%.
- **Gain error of 1.4% at ff 70 C.** Junction leakage of the diffusions on the bus (about 1.4 pA with the first
  VCAS) was lost from the pin. Matching junctions on the mirror output add the same leakage back: sixteen at first,
  ten since VCAS and the mirror changed (below).
- **Scanner skipped states.** With Gear integration ngspice took a whole 5 ns clock edge in one step and the
  flops kept their state. The counter went from 7 to 12 in a scanner-only deck, and in the first scan bench pixel 0
  stayed selected for 3 ms. The bench clocks are now PWL sources with a corner every 0.1 ns through each edge and
  3 ns after it, written by ``tools/clock_pwl.py`` into ``build/stimulus/``.
- **Pin error read across the select edge.** The first scan measure averaged each slot's last fifth up to the next
  select edge, where the switches' charge injection gave the pixel currents a spike, and read errors of 7 to 12%.
  The window now runs from 75% to 95% of the slot, and the error at ff fell to 0.8%.
- **Wrong pin order from write_spice.** Yosys writes pins in the order of the Verilog stubs, not of the kit's
  SPICE, so ``tools/spice_ports.py`` reorders them by name and ties the power pins.
- **Two outputs on one net (open).** With FRAME decoded from count 1 in place of 0, FRAME is the same function as
  SEL[1]. Yosys then writes ``assign sel[1] = frame``, ``tools/spice_ports.py`` stops on a port without a cell, and
  ``make scanner`` fails. The planted FRAME fault therefore registers the decode, which gives FRAME a flop of its own.
  A Yosys ``insbuf`` pass buffers such ports, but it also adds two buffers to the present netlist, so it is not used.
- **Readout settling of 58 to 67 us (closed with the drawn readout).** A 0.36 to 0.24 nA step settled to 5% in 58 to
  67 us against the 40 us budget line, and the pin settled 42 to 49 us after the select edge of pixel 8 in the
  scan bench. The bus carries 64 fF of wire and about 90 fF of gate from the 16 um2 mirror pair, and at a fraction
  of a nanoampere its time constant is C n U / I. Three changes were tried:

  1. Mirror pair at W=0.8 L=10 (half the gate): 37.6 us at tt and 32.0 us at ss after the select edge, and 47 us
     for the 0.24 nA step of the readout bench, with the readout gain error up from 0.43 to 0.67% at tt.
  2. Pixel tail current doubled (XMNT m=32, a pixel's tail at 6.4 nA at tt), so every output sits near 0.5 nA:
     33.5 us at tt, 28.6 us at ss and 28.6 us at ff, pin error 0.18 to 0.23%, edge ratio 1.402 at tt on the edge
     bench.
  3. Mirror pair at W=0.8 L=5: the readout bench's 0.24 nA step settles in 39.3 us at tt and 44.4 us at ff, but
     the readout gain error rises to 1.13 and 1.50%, over the 1% of the readout row.

  The second is kept, since it costs 0.15 uA of active current (1.46 uA at tt) and no readout accuracy. The budget
  line as written (a 0.24 nA output on the bus) stays open: the readout bench alone still takes about 62 us for its
  0.24 nA step, which is no longer an output level of the default code, and the third attempt shows that the bus
  cannot meet it at that current without giving up the readout row. With VCAS from the new replica the mirror
  could shrink to W=0.8 L=6 within the readout row (below), and the drawn bus carries 32.6 fF, so the readout bench
  on the extracted readout now settles a 0.24 nA slot after a 0.36 nA one in 31.7, 29.3 and 35.0 us (tt, ss, ff,
  CI run of revision dee452f), and the budget line is met.

- **A slot after a dim one ended 7.2% off at ff.** With the bias block's VCAS and the L=20 mirror, a 0.36 nA slot
  after a 0.05 nA one settled in 99.8 us. The mirror's mismatch is a gain common to every pixel and cancels in
  every ratio, so the pair is now sized for speed and systematic error: W=0.8 L=4 gave gain errors of 0.55, 0.26
  and 0.47% (tt, ss, ff) and W=0.8 L=6 0.35, 0.17 and 0.08%, with that slot settling in 58, 54 and 66 us on the
  64 fF bus estimate. L=6 is kept. The leakage match on the mirror output went from sixteen diffusions to ten,
  because with the lower VCAS the pin read 0.88% high at 50 pA at ff 70 C, each pair of diffusions adding about
  0.14 pA.
- **Leakage match counted twice in the extraction.** With both ends of each match device on mirrorout, Magic gave
  the node the device's whole junction area once more (2.71 um2 in place of 1.68 um2), and the drawn readout read
  +1.55% at ff. Each match device now spans iout and mirrorout, off and in parallel with the output cascode, and
  the extraction reads -0.11% at ff. The drawn bus carries 32.6 fF against the 64 fF estimate of the schematic.
- **Mirror pair not interdigitated.** Magic refuses transistor widths under 0.42 um, so the W=0.8 pair cannot be
  split into A B B A fingers. Each pair is drawn side by side between dummy rows; the pair's mismatch is a gain
  common to every pixel (6.8% rms at 1 nA over 20 samples at tt).

- **Wake-up failed to converge at ss.** With light on during power-down, every cone node floated to -0.29 V,
  forward-biasing its photodiode, and ngspice stopped with "timestep too small" shortly after PD release (the
  same run with a linear 85 fF capacitor in place of the kit's photodiode converged). Each pixel now has a hold
  device that grounds C while a hold line is high. The bias block raises that line in power-down and keeps it up
  for about 100 us after release, until a bias leg has charged a MOS capacitor past an inverter's threshold.

Model
-----

- **Node equations did not converge at ss.** scipy's hybr reported poor progress and failed the model bench,
  although its residual was already at rounding level (1e-15 of the photocurrent). The residual itself now decides,
  with a Levenberg-Marquardt retry, and a row that still misses 1e-9 fails the bench.
- **Conveyor source slope is not kT/q.** The pixel sweep gives an e-fold of conveyor current per 32 mV of V(C) at
  27 C (n = 1.24 to 1.25), as the bias notes found for the diffusors. The model keeps n as a parameter, so the
  clamp law and the forward charge of the output law are read in the transistors' own terms.
- **No mexican hat at the default code.** The continuum response has a negative lobe only where
  (g+h)^2 < 4 g h (1+beta). At g = 0.1, h = 1 and beta = 2 that is 1.21 against 1.20, and at the default code of that
  time (g = 0.06, h = 1.3) 1.85 against 0.94, so the default code is overdamped, and the lattice response of the row
  has no negative lobe. The regularising-parameter fit therefore takes mu free (the exact row solution) and is
  tested on both forms.

- **Model row compared two codes.** The model bench kept its own copy of the default code (DG = 1, g = 0.06)
  after the benches moved to DG = 2 (g = 0.10), so the model's edge ratio (1.506 at tt) was set beside a transistor
  figure at another code. The default code is now one include (``benches/default_code.spice``) that the bench
  harness and the model both read, with a test that they agree. At tt on the circuits of that time the model read
  1.458 against 1.476, an error of 1.2% in place of 2.0%.
- **Hex model's lambda 17.6% off at tt (now met).** The lattice model's spot response fitted lambda = 0.0424
  against 0.0515 for the extracted array at tt (25.7% off at ss, 8.7% at ff). The model took g and h from the codes
  bench, whose pairs step by 40 mV (cone) and 50 mV (HC). That large-signal ratio reads g = 0.0996 and h = 1.298 at
  the default code, while a fit of the node equations to the array's V(C) and V(H) under the spot gives g = 0.109
  and h = 1.42. The model bench now runs the codes deck again with its levels shifted to 4 mV pairs centred on V(C)
  and V(H) of one pixel at 2 nA, which every pixel of the array matches within 0.1 mV under uniform light
  (V0 + 3.0 and V0 + 145.3 mV at tt, V0 - 11.3 and V0 + 113.4 mV at ss). gmin is lowered to 1e-15 S in that run,
  because its 1 pS across the diffusor's drain junction adds about 0.3 pA (g at code 0 read 0.024 with a 4 mV step
  and 0.027 with 2 mV, and 0.0215 and 0.0214 with gmin lowered). The default code now reads g = 0.1056 and
  h = 1.418 at tt. The code table keeps the codes bench's own figures, which the zero shifts leave unchanged to the
  last digit. The lambda row reads 5.1, 9.9 and 0.5% (tt, ss, ff), the hex edge row 1.4, 2.8 and 1.2%, and the line
  model's edge ratio at tt 1.505 against the transistors' 1.519 (1.486 before). Little room is left at ss, and the
  gap there lies in the networks rather than the output law. The array's node voltages put through the model's
  output law give the transistors' lambda within 0.4%, and the array's HC layer alone fits lambda = 0.0548 against
  the model's 0.0494. The rows are from ``signoff sim signoff/newlume_hex.toml hex_model --corner CORNER`` and
  ``signoff sim signoff/newlume.toml model --corner tt_1v80_27c`` on revision 7e683b8 and with the change. The node
  voltages come from copies of those runs' hex_spot decks that save V(C), V(H) and V0, and the gmin figures from
  their codes deck at tt.

Scanner flow
------------

- **Slew violations at the inputs.** With the benches' 5 ns input edges (3 ns from 20 to 80%), every sky130_fd_sc_hd
  input except those of buf_8, buf_12 and buf_16 is over its 1.5 ns Liberty limit, and the first routed block had
  three max-slew violations at the input buffers and the clock root. RST_N and PD are buffered with buf_8, kept
  from resizing, and the clock tree's root buffer is buf_8.

- **Magic's full rules in the kit's delay buffers.** The first assembled macro had 34 licon.8a errors from Magic, all
  inside the 17 clkdlybuf4s15_1 cells that hold repair had placed, and none from KLayout. The flow now lists the
  clkdlybuf4s cells as don't-use, and hold repair takes buf_1 instead (hold slack 0.28 ns).

Hard macro
----------

- **Scanner pins not joined.** The macro's wires met the scanner's pins at the die edge, where only the pin layer
  reaches; the flow draws each pin's metal from 0.245 um inside the edge. LVS found CLK, RST_N, PD, FRAME and every
  select open. The wires now run 0.5 um into the die along each pin's metal.
- **PH0 shorted to CL.** The fan-in's via stack landed on pixel 0's cone label, where the met2 wire of CL runs
  past the link to the macro edge. Every fan-in now lands 0.53 um along the spine, between the VH bus and the CL
  wire.
- **VDD shorted to VSS.** Wires became square-ended (half a width past each end) so that bends meet cleanly, and
  the analog VSS branch, still drawn from the left edge of the VSS strap, reached over the VDD strap by 0.2 um.
  Branches are now drawn between strap centres.
- **Abutted macros left well and implant gaps at the seam.** The array's n-well and its tap strips' p implant
  stopped 0.15 and 0 um inside the macro's left edge and 0.19 and 0.04 um inside its right edge, so two macros side
  by side left a 0.34 um n-well gap and 0.04 um p-implant gaps. The kit's KLayout deck, run once on a GDS of two
  macros abutted (``sky130A_mr.drc`` with the options that signoff gives it), found five errors (psdm.1 four times,
  nwell.2a once). Both layers now run to the side edges, and the same run finds none. The bias lines' met2 buses
  stop 0.15 and 0.19 um inside the edges, so those of two macros stay 0.34 um apart. Magic was run on the same pair
  by a short script that read no error in either case, so it does not stand as a check here.
- **Bends narrower than met3's width.** An L of two wires ending at each other's centre lines left a 0.2 um step
  at the outer corner, which KLayout reads as a width error. The square ends remove it.

Hexagonal tile
--------------

- **Every output of the tile array at 60 fA.** The array's cone and HC nodes sat at -0.29 V and every pixel's
  mirror was off. The expanded netlist showed the pixels' supply as ``{vdd}``: ngspice read the node vdd, far down
  the 139-word instance line of the array, as the parameter vdd. With the supplies first in the array's port list
  the array works, with a 0-degree edge ratio of 1.62 at tt.
- **Flat difference of a 10:1 step out of reach.** The dim side of a 0.4 to 4 nA step through the middle of the
  8 by 8 array stays suppressed: two columns are cut off and the flat pixels two pitches out read 0.03 to 0.17 nA
  against 0.21 to 0.24 nA on the bright side (557% at tt, extracted). The code with the narrowest surround gives
  160%. The line needs about 3.5 pitches between the step and a flat pixel, the lattice 1.22 times more, and the
  array has at most 2.75 off its border. The row stands out of reach with its three attempts in ``doc/attempts``.
- **Edge ratio read on the wrong pixels at the end of a window.** The edge deck runs its three angles one after
  another and picks each angle's pixels by time, switching exactly when the light changes. Each window ended on
  that point, which the trapezoid mean took from the next angle's pixels, so the 0-degree ratio read 1.613 against
  1.623 on every other point of the window. The pixel sets now switch 50 us after the light.
- **Wake-up of the tile array over mismatch.** The wake row holds at the corners (462, 475 and 371 us at tt, ss and
  ff, extracted), with little room at ss. Eight fixed-seed mismatch samples at tt
  (``signoff sim signoff/newlume_hex.toml hex_wake --corner tt_1v80_27c --samples 8``) read 461, 552, 581, 641,
  709, 862, 1009 and 1084 us, seven of them over 500 us. The slowest output is a dim pixel beside the edge in
  every sample (pixels 11, 27, 43, 51 and 59), the die's pixel of highest local contrast, which overshoots and
  settles on the cone pole's tail as in the line (the line's wake-up over mismatch, above). With 64 pixels a die
  holds more such pixels than the line's 16. The sample run's settling measure first failed on one sample, where
  a dim pixel settled at 99.8 pA, under half of the 200 pA design value that the line's outputs use; the tile's
  outputs at 200 pA lie at 0.14 to 0.24 nA, so its design value is now 150 pA, and the figures above were read
  with it from the samples' records.
- **Model against the tile array, little room at ss.** The lambda row reads 5.1, 9.9 and 0.5% at tt, ss and ff
  (``signoff sim signoff/newlume_hex.toml hex_model`` at each corner). Over eight fixed-seed mismatch samples at
  tt (``--samples 8``) the transistors' lambda stays within 0.047 to 0.054 (sigma 4%), since the array averages
  161 links of each network, while the model's lambda spreads from 0.022 to 0.133 and its agreement from 1.2 to
  152%. The model's block simulations run one pixel and one diffusor pair of the sampled die, so each sample
  gives the model one device pair's mismatch where the array has the mean of many; the row compares the model at
  the corner and is judged there. The edge agreement reads 1.8 to 16.5% over the same samples.
- **Tile runs killed for memory in CI.** In the first whole CI run with the tile (revision 02e9602, fresh clone),
  every run of the tile's decks was killed by the kernel's out-of-memory handler within seconds of its start
  (ngspice exit code -9, 13 kills), and the configuration ended SIGNOFF FAIL. Each of the tile's runs holds
  2.3 GB, since every one of its 1,300 kit devices carries its own copies of the binned models, and signoff starts
  up to eight runs of a configuration beside the other configurations' runs of about 1 GB each. ``make signoff``
  now runs the tile's configuration alone after the others have ended.
- **Benches shortened to their operating point.** The tile's decks first ran 2 ms per pattern like the line's.
  Every output already sits at its final value from the operating point, and a later pattern settles within
  0.3 ms at 2 nA, so the edge, spot, step and fixed-pattern-noise decks now hold each pattern 0.5 or 0.6 ms and
  read its last 0.2 ms. The 20 mismatch samples at 1 nA took 31 core-minutes on the 1.5 ms deck.

Benches
-------

- **Extreme-code bench read zero after its second run.** ``reset`` after ``alterparam`` drops the save list, and
  the device currents of the second run were empty. The save line is given again after the reset.
- **Wake bench lost its probes on the extracted array.** The extraction flattens the pixel, so ``xp7.m`` becomes
  ``xp7_m``.

- **All outputs equal in the edge bench.** The shared bench include set every photocurrent weight to 1 after the
  deck had set them, and the last ``.param`` wins. The include now comes before the stimulus in every deck.
- **Step bench crawled.** The 1 GH loop-break inductor of the loop-gain pixel stayed in the transient. The break
  is closed with ``alter`` after the AC run.
- **Overshoot read against the last sample.** The step measure took the final value from the record's last
  point, the hazard that the settling measure had already met. It now takes the mean over the last 2% of the
  record, and a test with a ripple that ends on a crest reads 25% where the last sample gave 27.6%.
- **Loads and sources that stood in for neighbours.** The array's edge bench read every output into a bare W=0.42
  L=1 diode with no junction areas, and the loop pixel of the step bench drove a W=2 L=8 diode. Both now drive the
  readout itself, unselected, with VCAS from the bias block. The array bench reads 1.50 at ss on the extraction,
  and the step bench 21.4% overshoot and 101.6 degrees at ss.
- **Clocked benches past their time limit.** With the larger extracted bias the scan and active benches run about
  27 minutes each at every corner (CI run of revision a4ff3ac), three times as long as the wake bench per
  millisecond, because every clock edge forces short steps on a larger matrix. In a second CI run that shared the
  machine with ``make crossings`` they passed signoff's default limit of 30 minutes for one run and gave no value.
  Both benches now allow 60 minutes. With ngspice's KLU solver in the clocked decks the scan bench took 13.8
  minutes at tt instead of about 23 on the same loaded machine, and the whole macro's scan on its full extraction
  18.2 minutes instead of 34.8, with the same figures to the last printed digit (1.5124 and 1.5137).
- **Settling read on a stepping record.** Device currents alternated between two values on successive time
  points, so the last sample was no final value. The settling measure now takes the mean over the last 2% of the
  record as the final value, and the runs use Gear integration.
