Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan. They
worked concrete cases through the node equations and the kit's data and reported only faults they could show. A second
reading of the plan added the last two rows. Every fix below is in the plan and in the circuits, and every covering
bench or test exists in the project, met or listed in ``signoff/pending``.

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
     - ``scan`` bench (first frame after the blank frame, every corner); scanner Icarus test with a PD pulse in
       mid-frame.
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
     - ``codes`` bench (the g and h that each code gives, every corner). The model sweep of all 16 codes and the
       edge and flat benches at the extreme codes are listed as not built.
   * - 8
     - Scanner leakage at ff 70 C (about 40 cells) could reach 19 to 58 nA against a 40 nA budget line.
     - medium
     - Scanner budget of 50 nA from a count of the synthesised netlist, and a PD-gated header only if the sleep bench
       shows more.
     - ``sleep`` bench printing the scanner's share apart (``scanner_na``) at every corner.
   * - 9
     - A 64 fF bus at 0.24 nA needs 49 us to settle to 1%, not the 30 us of the budget.
     - low
     - Budget restated as 5% within 40 us of a select edge.
     - ``scan`` bench (pin current against each pixel's own output in the last fifth of each slot).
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
     - ``sleep`` bench (scanner share); the scanner Icarus test starts from preset non-zero flop states.
