Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. The
table keeps each finding with its failing case, its severity, the fix or the reason for none, and the run
that covers it. Findings R1 to R9 come from the first review. S1 to S4 come from a second reading of the
plan, and each was checked against the built circuit. Figures name their run (bench, corner, schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A 5-bit, 0.25 fF trim cannot reach Cs = 25.7 fF at both MIM cap corners, because Cr and the bank
       move by +17.5% and -16% and need 8.8 fF of span.
     - serious
     - None inside the 5-bit trim. The LSB is 8/31 fF so that 32 codes span +/-4 fF, and the fixed part
       (22.24 fF) is centred for equal residuals. ``sizing/ca_core.py`` still leaves -0.536 fF at code 0
       (cap high) and +0.541 fF at code 31 (cap low) before mismatch. The row stays pending at those
       corners.
     - ``offset`` bench at slow_cold and fast_hot; ``sizing/ca_core.py`` residual table
   * - R2
     - The charge amplifier's sampled noise folds by about 3, so the total is 4.5 to 6 zF/rtHz at fast_hot.
     - serious
     - Three staggered releases per window, the largest input-pair gm the current allows, a chopped LPF
       OTA. C1 had to shrink to 3.15 pF per side (see S1), which raises the LPF's kT/C share.
     - ``noise`` bench at fast_hot
   * - R3
     - The LPF OTA's flicker noise sits outside the chopper, about 34 zF/rtHz at 10 Hz.
     - serious
     - The LPF OTA is chopped at its input and output by CH, so every OTA device is inside the chopper.
     - ``make review`` runs ``benches/lpf_noise.sp`` at 10 Hz in both chopper states
   * - R4
     - A 1 pF hold on INN leaves INP short of a virtual ground: gain 19 mV/fF at slow_cold and 0.22 to
       0.30% FS of nonlinearity.
     - serious
     - Ch is 4.9 pF (250 Cf) and Cf (19.5 fF) is sized for the real transfer.
     - ``sine`` bench at tt and slow_cold; ``linearity`` bench
   * - R5
     - Plain gates passing 0.9 V are off at slow_cold.
     - serious
     - LVT devices everywhere a switch passes mid-rail. The demodulator and carrier wells follow the signal
       while on. The reset gates tie their wells to the switched side.
     - ``make review`` runs ``benches/switch_ron.sp`` at every corner
   * - R6
     - Windows of 120 to 180 ns cannot charge the LPF input capacitor.
     - serious
     - W1 spans h1 to h6 and W2 h9 to h14, releases at 312.5, 375 and 437.5 ns, reset in h15.
     - ``gainvt`` bench at slow_cold and fast_hot
   * - R7
     - A settling band of 0.5% of the final value never closes for a release toward a small value.
     - serious
     - Both settle rows use 0.5% of the output step. The overload case is released to 15.7 fF.
     - ``settle`` bench at every corner
   * - R8
     - The supply budget is tight.
     - minor
     - Budgeted per block, measured at tt.
     - ``supply`` bench
   * - R9
     - CI time.
     - minor
     - Command benches run their transients side by side, and long sweeps are make targets.
     - the timed ``signoff run``
   * - S1
     - The charge amplifier cannot settle a 12.6 pF LPF input part set within the window.
     - serious
     - Held. ``benches/ca_block.sp`` (schematic) showed 21, 14 and 10% error at the releases at tt and up to
       31% at fast_hot. C1 is now 3.15 pF per side with C2 48.6 pF, which keeps the pole and costs LPF
       noise. A class-AB buffer that precharges the parts in h1 is the next step for the noise row.
     - ``gainvt``, ``sine`` and ``noise`` benches
   * - S2
     - Body-tied demodulator gates are forward biased while off, by up to the full differential output.
     - serious
     - Held for the plan's body ties. The demodulator wells now follow the signal only while the gate is on
       and are pulled to the gate lines while off. A transient of the demodulator with 0.6 V across the off
       gates shows at most 0.8 mV of forward bias when settled and 0.32 to 0.36 V for a few ns at the gate
       edges (0.55 V in the 1.2 V overload at slow_cold). The output-reset gates of the charge amplifier
       still tie their wells to a signal side, so an output clipped above 1.5 V forward-biases them.
     - ``benches/switch_ron.sp``; the output-reset gates are listed in ``signoff/pending``
   * - S3
     - No block makes the 5 ns non-overlap, and no bench sees the routed logic's skew.
     - serious
     - Held. ``clkdrv`` delays every turn-on through a poly resistor and a MIM capacitor, so a phase that
       turns on follows any phase that turns off at the same CLK8 edge. The routed logic does not exist yet,
       so its skew is not applied.
     - ``phase_gap`` row (``benches/phases.sp``) at every corner; the routed skew is listed in
       ``signoff/pending``
   * - S4
     - The trim range leaves no room for mismatch at the MIM corners.
     - serious
     - Held. The LSB is now 8/31 fF as suggested and the fixed part is centred, but the small plates' edge
       term leaves 0.54 fF at the corners before mismatch (R1).
     - ``offset`` bench at slow_cold and fast_hot
