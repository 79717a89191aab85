Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the
architecture. They worked concrete cases through the node equations and the kit's data and reported only faults they
could show. A second reading added rows 10 and 11. The first cut was then read as netlists and waveforms, and its
repairs were worked through with a node-equation model and the kit's capacitance and mismatch coefficients, which
gave rows 12 to 17. The drawn array, the model, the logic and a fresh-clone CI run were then read against the work
that follows the specification (code table, readout bias, drawn bias and readout), with the readout bench run at
three corners and the flat bench at tt, which gave rows 18 to 24. The drawn bias and readout, the code table and a
fresh-clone CI run were read again with the wake bench run over eight mismatch samples at tt, and the plan's answer
was checked by reading and arithmetic, which gave rows 25 to 31. The plan for the whole macro and for abutted
macros was read for CI time and for the photodiode pitch across a seam, which gave rows 32 and 33. Every fix below
is in the circuits or their views, and every covering bench or test exists in the project, met or listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a loop gain of 4 around three comparable poles (C, H, M), the loop C to H to M to C rang at 133 pA
       (damping near 0.25), overshot 36 to 69% and woke in 510 to 640 us.
     - high
     - Mirror gain beta lowered to 2. C is meant to be the dominant pole, with at least 60 degrees of phase margin at
       133 pA.
     - ``step`` bench at every corner (overshoot of V(C) of pixel 8, phase margin from an AC loop-gain run of one
       pixel at 133 pA); ``wake`` bench at every corner, printing V(C), V(H) and V(M) of pixels 7 and 8.
   * - 2
     - The fixed-pattern budget left out the pixel's tail source, which sets Iu directly. At 4 um2 it alone gives 8%,
       and the row reached 11 to 12% rms.
     - high
     - Tail at least 40 um2, pair and mirror input 16 um2, conveyor and leak at least 8 um2, 6% rms per pixel.
     - ``fpn`` bench, 20 fixed-seed mismatch samples at the typical corner, every sample printed.
   * - 3
     - The reference's start-up device injected current while its loop was off, which is the power-down state, and
       fought the power-down clamp with microamperes.
     - high
     - Start-up gated by PD as well.
     - ``sleep`` bench at every corner; ``startup`` bench releasing PD after 10 ms off at every corner.
   * - 4
     - The first frame after power-down was read while the reference, bias lines, networks and bus were still
       waking, and FRAME was not gated by PD.
     - high
     - PD holds the scanner in reset with SEL and FRAME low. After release pixel 0 stays selected for one blank frame
       of 16 clocks before the first frame.
     - ``scan`` bench (first frame after the blank frame, every corner); ``logic`` bench (PD and RST_N pulses at
       random points of the frame against a reference model, on the RTL and the gate netlist).
   * - 5
     - A settling time read as "within 5% of final" gave 0 us for a stuck circuit, and a ramp-relative start-up time
       came out negative.
     - high
     - Settling is the last exit from a 5% band after t0, printed as max(0, t - t0). A final value under half the
       design value fails the run.
     - Measurement tests: settled before t0 gives 0, settled 50 us after gives 50, stuck at zero fails, a truncated
       or garbled raw file fails.
   * - 6
     - A dim pixel beside bright ones needs a negative conveyor current. The conveyor cuts off and C runs away, so
       recovery at 200 pA takes milliseconds.
     - medium
     - A clamp on C referred to VCL, beta of 2 (cut-off above a 5.2:1 step), x >= 0 in the model, and the cut-off
       contrast stated in the datasheet.
     - ``flat`` bench printing the largest V(C) after 2 ms; ``bar`` bench printing the peak V(C) and the recovery
       time at 2 nA and 200 pA.
   * - 7
     - A diffusivity span of h = 0.5 to 4 left most of the 16 codes failing the edge or flat row.
     - medium
     - g = 0.05 to 0.2 and h = 0.7 to 1.2, default DG = 1 and DH = 2.
     - ``codes`` bench (the g and h that each code gives, every corner); ``extreme_edge`` and ``extreme_flat``
       benches at DG = 0 with DH = 3 and DG = 3 with DH = 0 at tt; the model's sweep of all 16 codes
       (``make records``, in the datasheet). With the circuit's own output law the sweep does not bear out
       "every code above 1.3": at tt DG = 2 with DH = 0 and DG = 3 with DH = 0 or 1 fall under 1.3 in the model,
       three more codes do at ss, and DG = 3 with DH = 0 does on transistors, which ``signoff/pending`` holds after
       three recorded attempts. The datasheet lists the codes that are not recommended.
   * - 8
     - Scanner leakage at ff 70 C (about 40 cells) could reach 19 to 58 nA against a 40 nA budget line.
     - medium
     - Scanner budget of 50 nA from a count of the synthesised netlist, and a PD-gated header only if the sleep bench
       shows more.
     - ``sleep`` bench printing the scanner's share apart (``scanner_na``) at every corner.
   * - 9
     - A 64 fF bus at 0.24 nA needs 49 us to settle to 1%, not the 30 us of the budget.
     - low
     - Budget restated as 5% within 40 us of a select edge. The pixel tail current was later doubled so that the
       outputs sit near 0.6 nA, and the bus settles within 29 to 34 us of the select edge of pixel 8; the budget
       at 0.24 nA itself stays listed in ``signoff/pending``.
     - ``scan`` bench (pin current against each pixel's own output in each slot, and the settling after the select
       edges of pixels 0, 7 and 8, every corner).
   * - 10
     - No bench drives the diffusivity pins, so a swapped or stuck DG or DH decode (for example g = 0.15 and
       h = 0.85 at the default code) still passes the edge, flat and sweep rows.
     - medium
     - Decode to exact one-hot legs in the bias block, and a gated bench of the g and h of every code.
     - ``codes`` bench at every corner, held to its own row ``diffusivity_codes`` in the project's configuration.
   * - 11
     - If the scanner's supply is switched by a PD-gated header, the rail rises after reset is already released, so
       the flops can wake in any state and FRAME can rise before the macro is awake.
     - medium
     - No header is fitted while the scanner's leakage stays within its 50 nA line (see row 8), so the scanner is
       always powered and PD resets it asynchronously. A header, if it is ever fitted, must hold reset from
       always-powered logic until its rail is up and clamp FRAME low while the rail is off.
     - ``sleep`` bench (scanner share); the reset test of the ``logic`` bench starts every flop unknown and needs
       known outputs and a whole blank frame after reset or PD.
   * - 12
     - C was not the dominant pole. The C, H and M poles sat within a factor of two near 1 kHz at 133 pA, and V(C)
       overshot 135 to 173% after the 20% light step while the phase margin read 60 degrees.
     - high
     - 330 fF on C from an NMOS with its gate on VDD, so it does not follow V(C). Mirror devices at 8 um2 drawn wide
       and short so they stay in weak inversion at 2 nA, H-side pair gate at 12 um2. Replica legs and level diodes
       scaled together so VR holds still while 16 cone nodes step.
     - ``step`` bench at every corner: rows ``loop_overshoot`` and ``loop_phase_margin``, with the poles fitted to
       the loop gain and the node time constants printed.
   * - 13
     - Shrinking the mirror to 4 um2 and the H gate to 6 um2 to speed M and H gives 7.8% mean FPN, and all 20 samples
       stay under 10% only about one time in four.
     - high
     - Mirror devices at 8 um2 and the H gate at 12 um2, and the speed comes from C instead.
     - ``fpn`` bench, 20 fixed-seed samples: row ``fixed_pattern_noise``.
   * - 14
     - Capacitance on C slows the recovery from a dark bar, and a clamp diode to a fixed level that is tight enough to
       help draws 11% of x at 27 C and more when hot.
     - high
     - VCL follows VR through a conveyor copy, so the clamp level tracks the cone level over process and
       temperature, and its share of x is held under 1% at every corner. The clamp is not referred to each pixel's
       own H. The recovery row is out of reach with the capacitance that row 12 needs (design notes).
     - ``step`` bench, row ``clamp_share``; ``bar`` bench at 2 nA and 200 pA, row ``bar_recovery`` (pending).
   * - 15
     - Holding C at the clamp level through power-down leaves a lit photodiode free to pull C and the undriven clamp
       line to about -0.2 V at 133 pA and -0.43 V at 20 nA and 0 C.
     - medium
     - The hold switch ties C to VCL, and the bias grounds VCL in power-down, so C sits at VSS in power-down and at
       the clamp level during HOLD after release.
     - ``sleep_lit`` bench, 20 nA on every pixel in power-down: row ``lit_powerdown_cone`` (at least -0.1 V).
   * - 16
     - Scaling replica legs does not speed VG, half of whose load is its own replica diodes, and level diodes left
       unscaled shift V0 by about 80 mV at ten times the current.
     - medium
     - Level diodes scaled with their legs. VG tied to VR during HOLD. C held at VCL during HOLD, so it starts near
       its level at 200 pA.
     - ``wake`` bench at every corner: row ``wakeup_time``.
   * - 17
     - Extraction and mismatch only lower the edge ratio, which stood at 1.36 to 1.385, and the dim edge pixel's
       conveyor headroom was 3.6 UT at ss.
     - medium
     - H-side pair device at W=12 L=1 and twice the tail current for 1.41 or more on the schematic. V1 raised by
       about 12 mV.
     - ``edge`` bench on the extracted array at every corner (row ``edge_ratio``); ``array_edge`` bench of the
       array configuration (row ``array_edge_ratio``); ``wake`` bench, row ``conveyor_headroom``.
   * - 18
     - The readout rows took VCAS from a bench replica (0.704 V at tt). The bias block's "copy of the readout
       cascode" was W=2 L=8 m=8 against the cascode's W=0.5 L=1 and gave 0.793 V at tt and 0.678 V at ff. With the
       bias block in the bench the readout gain error read 1.10% at tt and 1.68% at ff against 1%.
     - high
     - VCAS from a W=0.5 L=1 copy of the cascode over a wide W=20 L=1 m=6 diode, fed about 1 nA by the bias. Every
       readout bench takes VCAS from the bias block. Mirror resized for speed (W=0.8 L=6), leakage match re-balanced.
     - ``readout`` bench with the bias block at every corner: row ``readout_gain`` of the macro configuration and
       row ``readout_slot_error`` of the readout configuration on the extraction.
   * - 19
     - Two benches loaded their block with stand-ins: the array's edge bench read each output into a bare W=0.42
       L=1 diode with no junction areas, and the loop pixel of the step bench drove a W=2 L=8 diode.
     - medium
     - Both benches load the outputs with the readout itself (unselected, VCAS from the bias block), and the loop
       pixel keeps the kit's photodiode junction.
     - ``array_edge`` bench (row ``array_edge_ratio``); ``step`` bench (rows ``loop_overshoot``,
       ``loop_phase_margin``, ``clamp_share``), every corner.
   * - 20
     - Six of sixteen codes missed the edge row at ss in the model's records (1.26 to 1.29 at DG = 3 with DH of 0
       or 1 at tt), and the DG = 3, DH = 0 transistor row stood at 1.276.
     - medium
     - Code table chosen again on the model: g = 0.02 to 0.14 and h = 1.1 to 1.4, every code at least 1.33 and at
       most 12% in the records at every corner, lambda span 8.8 times, only the replica legs changed.
     - ``make records`` (every code at every corner); rows ``diffusivity_codes``, ``default_code_edge`` (1.45 on
       the extracted array) and the four extreme-code rows, now at every corner.
   * - 21
     - A newcomer could not set up or run the records: ``make records`` stopped with a traceback in a fresh clone,
       nothing installed matplotlib, and the Makefile called Python three ways.
     - medium
     - ``make`` installs the pinned packages of ``requirements.txt`` into one interpreter and checks the tools;
       ``make records`` and ``make datasheet`` stop with a message when the run they read is missing.
     - CI (``.ci/run`` calls ``make test`` in a fresh clone with an empty HOME); ``make datasheet`` after it.
   * - 22
     - Documents said what no run showed: every row said to hold above a table with pending rows, a cell count with
       no run, a bus leakage given two ways, a tail current the model did not fit, and one measure taking its final
       value from the last sample.
     - low
     - Each statement rewritten from a named run; the overshoot measure takes the mean of the record's last 2%.
     - ``tests/test_measure.py`` (overshoot on a record that ends on a ripple crest); the datasheet's generated
       tables name their run.
   * - 23
     - Once the bias or readout is drawn, Magic renumbers its devices, so every bench that read a device current
       inside them (``@m...[id]``) fails to run.
     - high
     - Benches of drawn blocks read nodes, the pin and bench-side sources only. The readout stays a schematic in the
       macro configuration, since its steering devices are where each output is read; the drawn readout is judged in
       its own configuration.
     - Every macro bench with the bias extracted; ``startup`` bench of the bias configuration (row
       ``bias_startup``); ``readout`` bench of the readout configuration.
   * - 24
     - Settling within one slot for the lowest output of any bench cannot be met: a cut-off pixel carries about
       2 pA, and a 0.36 nA slot after a 0.05 nA one ended 7.2% off at ff.
     - high
     - The readout row is defined on the frame the specification scans, the outputs of the 2:1 edge at 2 nA in
       scan order; a cut-off pixel reads as dark, and the datasheet gives the settling time against output current.
     - Row ``readout_slot_error`` of the readout configuration on the extraction, every corner.
   * - 25
     - The wake-up row held at the corners (493, 458 and 409 us) but eight mismatch samples at tt read 417 to 571 us,
       six over 500 us, and V(H) - V(C) of the dim edge pixel read 3.95 UT in one.
     - high
     - Bias lines inside their bands at HOLD release and a faster cone pole, at the same default code.
     - Project rows ``wakeup_time_mismatch`` and ``conveyor_headroom_mismatch``, wake bench over 20 fixed-seed
       samples at tt in every whole run (CI run of revision a4ff3ac: 313 to 492 us and 4.43 to 5.37 UT).
   * - 26
     - A cone pole of 150 us with M and H unchanged overshoots 34 to 37%, and a narrower H-side device costs the
       default code its 1.45.
     - high
     - Cone pole at most 220 us with tau_C / tau_M at least 7.6 and tau_H at most 0.65 tau_M; mirror at 5.3 um2 and
       the H-side gate at 6.6 um2 by a shorter L.
     - Project rows ``cone_pole``, ``loop_pole_ratio`` and ``loop_hc_pole_share`` and the overshoot and phase-margin
       rows of the step bench, ``default_code_edge`` and ``fixed_pattern_noise`` (20 samples), CI run of revision
       a4ff3ac.
   * - 27
     - VG was tied to VR while HOLD was high, 90 mV above its level, and its replica gates pulled VR 36 mV low, so no
       line could be settled 100 us after PD release; one 2 mV band weighted VG like VR.
     - high
     - VG tied to VR only during a short WAKE pulse; bands by effect on the output (VR and VU 0.5 mV, VG, VH and
       VCL 5 mV); VCL from a buffer; VR on twice the replicas.
     - Wake bench at every corner printing each line's error 1 us before HOLD falls and project row
       ``bias_lines_settled``, CI run of revision a4ff3ac.
   * - 28
     - The 20-sample headroom row failed on the circuit as it stood (about 39% odds of a sample under 4 UT).
     - high
     - V1 diode from 5 to 4 copies, paid for by the edge ratio that the shorter H-side device adds.
     - Project row ``conveyor_headroom_mismatch``, 20 samples at tt, CI run of revision a4ff3ac.
   * - 29
     - CI time was counted in wall minutes from the plan, while two machines took 14.5 and 28.6 to 32.7 minutes
       for the same 83 core-minutes.
     - medium
     - Core-minutes from measured bench times; the wake deck releases PD at 0.2 ms and stops 2 ms later.
     - CI time and core-minutes of the CI run of revision a4ff3ac in the README.
   * - 30
     - The dark-bar row was recorded out of reach on 560 fF on C, which the new pixel no longer has.
     - low
     - Bar bench run again at every corner and the analysis rewritten on about 310 fF, with a fourth attempt at 2 nA.
     - Bar bench at every corner, CI run of revision a4ff3ac; ``doc/attempts/bar_recovery_4.rst``.
   * - 31
     - The model took g at DG = 1 while every bench ran at DG = 2, so the model row compared two codes.
     - medium
     - One include holds the default code, read by the bench harness and the model.
     - ``tests/test_model.py`` (the model's code equals the harness's; a garbled definition fails); model row at
       every corner, CI run of revision a4ff3ac.
   * - 32
     - Configurations run one after another would sum the models configuration, the whole macro's extraction and
       scan, the hexagonal tile and the three small blocks past 31 minutes, and a 20-sample row in a configuration
       runs in every whole signoff run, so it can't also be a make target.
     - medium
     - ``make signoff`` runs every configuration side by side, each into its own log, except the hexagonal tile's,
       which runs alone afterwards because its runs hold 2.3 GB each; the rows with samples stay in CI; the clocked
       decks and the tile's decks use ngspice's KLU solver.
     - CI time and the core-minutes of each configuration in the README, CI run of revision 1797d07.
   * - 33
     - Abutted macros would put the seam pixels 3.4 pitches apart (a dummy pixel at each array end), so a uniform
       line of photodiodes could not sit on the PH pins across a seam.
     - medium
     - PH0 to PH15 on a uniform pitch of the macro width over 16 (14.84 um) with short fan-in wires to the cone nodes;
       CL, HL, CR and HR join the networks across the seam.
     - Project rows ``abut_seam_edge`` and ``abut_seam_step`` on two abutted macros and the pin map in the datasheet,
       CI run of revision 1797d07.
   * - 34
     - The blackbox view declared PH as a 16-bit bus where the abstract has PH0 to PH15, so a linked macro left
       every photodiode open.
     - high
     - Sixteen scalar PH pins in the view.
     - ``tests/test_verilog_view.py``.
