Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. The
table keeps each finding with its failing case, its severity, the fix or the reason for none, and the run
that covers it. Findings R1 to R9 come from the first review. S1 to S4 come from a second reading of the
plan, and each was checked against the built circuit. R10 to R19 come from the review of the first cut,
V1 to V5 from the review of the revised plan, and R20 to R27 from the review of the drawn core. Figures name
their run. The shipped design's figures come from the clean-clone ``.ci/run`` of commit 55dfd94 on 8 cores,
whose circuit is the one shipped, as its benches printed them, with the drawn core extracted and each corner
at its own trim code.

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
       (22.24 fF) is centred for equal residuals. That left -0.536 fF at code 0 (cap high) and +0.541 fF at
       code 31 (cap low) before mismatch; the shared bridge of R16 and R21 closes it.
     - ``offset_trimmed`` row, mean and 3 sigma of 10 samples: -0.382 to 0.337 fF at tt, -0.279 to 0.289 fF
       at slow_cold, -0.158 to 0.212 fF at fast_hot. Met.
   * - R2
     - The charge amplifier's sampled noise folds by about 3, so the total is 4.5 to 6 zF/rtHz at fast_hot.
     - serious
     - Three staggered releases per window, the largest input-pair gm the current allows, a chopped LPF
       OTA, and LPF parts of 7.3 pF a side behind the precharge buffer (R10).
     - ``noise`` row (estimate): 3.532, 3.486 and 3.531 zF/rtHz at tt, slow_cold and fast_hot. Met.
   * - R3
     - The LPF OTA's flicker noise sits outside the chopper, about 34 zF/rtHz at 10 Hz.
     - serious
     - The LPF OTA is chopped at its input and output by CH, so every OTA device is inside the chopper.
     - ``lpf_noise`` (``make review``, tt): the static run shows 3.1 uV/rtHz of flicker at 10 Hz, and with the
       chopped devices' flicker taken out 27 nV/rtHz (1.08 zF/rtHz) remains at the output in both chopper
       states, above the 0.5 zF/rtHz aim.
   * - R4
     - A 1 pF hold on INN leaves INP short of a virtual ground: gain 19 mV/fF at slow_cold and 0.22 to
       0.30% FS of nonlinearity.
     - serious
     - Ch is 4.9 pF (250 Cf) and Cf (19.5 fF) is sized for the real transfer.
     - ``sine``: 24.22 mV/fF at tt, 20.26 at slow_cold, 28.47 at fast_hot. ``linearity``: 0.1392, 0.1751
       and 0.2301% FS at tt, slow_cold and fast_hot.
   * - R5
     - Plain gates passing 0.9 V are off at slow_cold.
     - serious
     - LVT devices everywhere a switch passes mid-rail. The demodulator and carrier wells follow the signal
       while on. The reset gates tie their wells to the switched side.
     - ``switch_ron`` (``make review``), worst over 0.6 to 1.2 V at slow_cold: carrier 1470, demodulator 461,
       reset 15980 and LPF 1756 Ohm. Every switch conducts at every corner.
   * - R6
     - Windows of 120 to 180 ns cannot charge the LPF input capacitor.
     - serious
     - W1 spans h1 to h6 and W2 h9 to h14, releases at 312.5, 375 and 437.5 ns, reset in h15.
     - ``gain_drift`` row: 1.307% at tt, 1.366% at slow_cold, 1.447% at fast_hot. Met.
   * - R7
     - A settling band of 0.5% of the final value never closes for a release toward a small value.
     - serious
     - Both settle rows use 0.5% of the output step. The overload case is released to 15.7 fF.
     - ``settle_step``: 42.73, 45.22 and 43.66 us; ``settle_overload``: 42.24, 44.62 and 43.04 us, at tt,
       slow_cold and fast_hot. ``settle_high`` (``make review``, released to 35.7 fF) was last run on an
       earlier schematic and not on the shipped design.
   * - R8
     - The supply budget is tight.
     - minor
     - Budgeted per block, measured at tt.
     - ``supply``: 275.65 uA at tt, against 280.
   * - R9
     - CI time.
     - minor
     - Command benches run their transients side by side, and long sweeps are make targets. On the
       extracted core the whole sign-off needs about 20 CPU-hours, so CI runs the drawn core's sign-off and
       the short channel benches, and ``make signoff`` runs every row (``ci_scope`` in ``signoff/pending``).
     - As R17.
   * - S1
     - The charge amplifier cannot settle a 12.6 pF LPF input part set within the window.
     - serious
     - Held. ``benches/ca_block.sp`` (schematic) showed 21, 14 and 10% error at the releases at tt and up to
       31% at fast_hot. The class-AB ``precharge`` buffer now charges the parts in PRE, so the amplifier
       settles only the remainder (V1, V2).
     - ``gainvt``, ``sine`` and ``noise`` benches
   * - S2
     - Body-tied demodulator gates are forward biased while off, by up to the full differential output.
     - serious
     - Held for the plan's body ties. The demodulator wells now follow the signal only while the gate is on
       and are pulled to the gate lines while off. A transient of the demodulator with 0.6 V across the off
       gates shows at most 0.8 mV of forward bias when settled and 0.32 to 0.36 V for a few ns at the gate
       edges (0.55 V in the 1.2 V overload at slow_cold). The output-reset gates now have switched wells
       too (R24).
     - ``benches/switch_ron.sp``; ``junction_forward`` row
   * - S3
     - No block makes the 5 ns non-overlap, and no bench sees the routed logic's skew.
     - serious
     - Held. ``clkdrv`` delays every turn-on through a poly resistor and a MIM capacitor, so a phase that
       turns on follows any phase that turns off at the same CLK8 edge. The routed logic does not exist yet,
       so its skew is not applied.
     - ``phase_gap`` row: 9.907, 13.64 and 7.526 ns at tt, slow_cold and fast_hot. The routed skew is listed in
       ``signoff/pending``.
   * - S4
     - The trim range leaves no room for mismatch at the MIM corners.
     - serious
     - Held. The LSB is now 8/31 fF as suggested and the fixed part is centred, and the shared bridge
       (R16, R21) leaves margin at both cap corners.
     - ``offset`` bench at slow_cold and fast_hot
   * - R10
     - The charge amplifier's noise is sampled wideband noise: with 3.15 pF of parts a side, the input pair
       alone folds to about 3.7 zF/rtHz.
     - serious
     - LPF parts of about 7.3 pF (three a side) behind the precharge buffer, and a short LVT input pair whose
       flicker stays below thermal at 1 MHz.
     - ``noise`` row at every corner, term by term; ``benches/ca_block.sp`` remainder at the releases.
       3.532, 3.486 and 3.531 zF/rtHz at tt, slow_cold and fast_hot. Met.
   * - R11
     - The held INN turns output common-mode noise into differential noise.
     - serious
     - Held INN kept, with quiet stacked current sources. ``benches/ca_noise.py`` compared it with a balanced
       INN at Cf = 10 fF (3.15 against 2.77 zF/rtHz at tt, each at its own gain), but the balanced input needs
       an input common-mode loop that does not exist yet.
     - ``noise`` bench, the converted term printed on its own
   * - R12
     - The CA's CMFB refreshes between the windows.
     - serious
     - The CMFB refresh runs on RST (h15) only.
     - ``noise`` bench (CMFB refresh term) and ``offset`` row
   * - R13
     - The bench's IBIAS source has no compliance: 60 V on the bias lines at t = 0.
     - serious
     - A bias source that cannot pull its pin above the supply, and sources that follow the supply ramp.
     - ``startup`` bench, largest excursion in the first microsecond. Before the power-down clamp of CMC, CMC reached -0.62 V (tt) and -0.71 V (fast_hot) when PD is high at t = 0. Run F (schematic of 6d4092d): 0.187, 0.216 and 0.173 V at tt, slow_cold and fast_hot. The shipped design
       (``signoff sim``, commit eebe31c): 0.215 V at slow_cold and 0.585 V at fast_hot, which no row judges.
   * - R14
     - The LPF parts are not bottom-plate sampled.
     - serious
     - The VMID-side switch of each part opens before its input switch (S1E, S2E, S3E).
     - ``gain_drift`` row at every corner: 1.307%, 1.366% and 1.447% at tt, slow_cold and fast_hot. Met.
   * - R15
     - The benches run at code 16 at every corner.
     - serious
     - Every channel bench runs at the corner's trim code, computed in the bench from an AC run of the
       corner's nominal capacitors.
     - Every channel bench prints ``code``. Codes 13, 1 and 29 at tt, slow_cold and fast_hot.
   * - R16
     - The trim cannot reach Cs at the cap corners.
     - serious
     - The fixed part of Cr and the bank share one bridge whose coupling plate and shunt plates are large,
       so only the density spread remains. The AC run gives 0.52 fF of margin at code 0 (cap high) and
       0.38 fF at code 31 (cap low).
     - ``offset_trimmed`` row, ten samples at every corner (mean and 3 sigma): -0.382 to 0.337 fF at tt,
       -0.279 to 0.289 fF at slow_cold and -0.158 to 0.212 fF at fast_hot. Met.
   * - R17
     - CI is too slow for a two-core machine.
     - serious
     - Benches start awake, static runs are short, and one pool of slots keeps ngspice runs at the cores.
       The larger channel costs about twice the CPU time per microsecond of the first cut.
     - ``.ci/run`` on a clean clone of e96e175: 35 minutes and 108 CPU-minutes on 8 cores. Commit db50204
       under ``taskset -c 0,1``, sharing those cores with other runs: 1 h 57 min and 123 CPU-minutes. CI
       holds only part of the channel's rows (``ci_scope`` in ``signoff/pending``).
   * - R18
     - ``make run`` fails on a fresh machine (no matplotlib).
     - serious
     - ``make setup`` installs the Python packages into ``build/venv``, and every target depends on it.
     - ``make run`` in a fresh clone with an empty HOME
   * - R19
     - The charge tolerance was never shown to leave the static figures alone.
     - minor
     - Shown at tt: linearity 0.308 against 0.714% FS, gain drift 2.74 against 4.65%, trimmed offset -0.024
       against +0.306 fF (default against coarse). On the channel with the 338 pF C2 the coarse setting also
       broke the LPF in the settling run, so no bench uses it.
     - ``linearity``, ``gainvt`` and ``offset`` at tt with ``SANQUIL_CHGTOL`` (design notes)
   * - V1
     - The amplifier's sampled noise does not fall with gm.
     - serious
     - Parts of 7.3 pF a side (22 pF), a short input pair. The window time constant is still about 317 ns at
       fast_hot, so 46% of the precharge error remains at the releases.
     - ``noise`` bench at fast_hot
   * - V2
     - A follower cannot precharge the ends of the range at slow_cold.
     - serious
     - ``precharge`` is a buffer with class-AB common-source outputs in a loop.
     - ``benches/precharge_block.sp`` at slow_cold; ``linearity`` at slow_cold
   * - V3
     - The window bandwidth and the gain belong to different input variants.
     - serious
     - Both variants compared on ``.noise`` input-referred at their own gains; the held INN is kept.
     - ``benches/ca_noise.py``; ``benches/ca_block.sp``
   * - V4
     - A one-step trim code with the typical LSB misses at the cap corners.
     - serious
     - The offset bench takes the code from the untrimmed offset and the corner's own LSB, then checks it in
       a second run.
     - ``offset`` bench at slow_cold and fast_hot
   * - V5
     - The CI budget does not close as first written.
     - serious
     - The benches were cut to their figures and share one pool of slots. The larger channel doubles the CPU
       time per microsecond of the first cut, and the whole run fits only on an unloaded machine.
     - As R17.
   * - R20
     - The first drawn core is one 750 um row under a routing channel. INP carries 43.3 fF of wiring and each
       output about 150 fF, and the static gain at tt falls from 24.46 to 23.09 mV/fF extracted.
     - serious
     - The core is redrawn around INP: the pair on the axis, the input resets beside it, Cf+, the coupling plate
       and Cf- just above it and mirrored, every route placed by hand. INP carries 8.4 fF, OUTP 49.8 fF and
       OUTN 49.3 fF, and INP to OUTN fell from 0.49 to 0.13 fF once no INP shape came within 8 um of OUTN's.
     - ``make wiring`` in ``make check``; ``ca_gain`` in ``signoff/ca_core.toml``: 49.31 mV/fF extracted against
       49.71 on the schematic at tt; the channel's static gain extracted against the schematic (design notes)
   * - R21
     - PLATE1 couples 0.89 fF straight onto INP, so bit 1 weighs 1.4 fF and the trim is not monotonic. At
       slow_cold the samples need codes 0 and 1 and the trimmed offset reaches 1.50 fF.
     - serious
     - The plate nets and CRB stay beyond VMID shunt columns that act as a quiet line. The extraction holds no
       coupling from any plate net or CRB onto INP. The shunt count is picked again with the extraction's
       bridge wiring (162 plates), so the trim reaches 25.7 fF at both cap corners.
     - ``ca_trim_monotonic`` and ``ca_trim_step`` in ``signoff/ca_core.toml`` at tt, slow_cold and fast_hot
       (worst step within 0.06, 0.10 and 0.07 LSB of the mean); ``offset_trimmed`` on the extraction
   * - R22
     - ``vmid`` divides VREFH to VREFL through 10 kOhm, so VREFH sources 50 uA that the supply figure leaves out.
     - serious
     - A divider of 200 kOhm in all, 2.5 uA from VREFH. The bench feeds each pin through its own ammeter, and
       ``supply`` adds what VREFH and VREFL source to VDD and IBIAS.
     - ``supply`` at tt: 275.65 uA, VDD, IBIAS, VREFH and VREFL together
   * - R23
     - The overload lasts 2 us from a preset state, so the states a held overload moves never get there.
     - serious
     - The overload run holds 50 fF for 20 us from the same awake start and measures from its release.
     - ``settle_overload`` at three corners
   * - R24
     - Well ties forward-bias junctions: every LPF switch ties both wells to A, and the CMFB switches XS1 and XS5
       carry the output against a well on another net.
     - serious at 105 C
     - Switched wells with the off devices outside the wells they pull on the LPF, demodulator, output-reset and
       CMFB output switches; trim gates with their bodies on the rails; the LPF transfer switches' NMOS on VSS
       with a slow n-well; a slow n-well pull-up in the core's switched-well gates.
     - ``junction_forward`` row (``junctions`` bench at fast_hot): 164.8 mV
   * - R25
     - The gain rests on incomplete settling.
     - serious, for the gain-drift row
     - Not taken up here. The row is met on the extracted core, 1.31 to 1.45% (``.ci/run`` of 55dfd94).
     - ``gainvt`` extracted at three corners
   * - R26
     - The drawn core's own row cannot fail.
     - minor
     - ``signoff/ca_core.toml`` judges Cr at all 32 codes (monotonic, each step within half an LSB) and joins CI.
     - ``signoff run signoff/ca_core.toml`` in ``make check``
   * - R27
     - Held 100 us at fast_hot, VMID falls to 0.79 V and the amplifier's output common mode to 0.64 V:
       1.30% FS.
     - serious
     - Drawn finger counts and a matched reference, complementary CMFB phases, a push-pull VMID follower.
     - ``linearity_held`` at fast_hot: 0.2155% FS (``signoff sim``, commit eebe31c)
