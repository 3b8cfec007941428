Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases through it. A second reading of the plan added R14, and the review of the first cut R15 to R21. Each row gives the failing case, how serious it was, what we changed, and the run that shows it now. Where that run is not built yet, the row says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A capacitive trim cancels (dC/C)(I/gm) of the input pair, and MOS-gate units change with VDD minus VT, so a code found at 25 C and 0.6 V over- or under-trims at the hot and cold corners.
     - serious
     - A fixed bank of the same MOS-gate unit loads both internal nodes, so the trim acts as a ratio. Units are 1 um long, which lowers their threshold and keeps them inverted over more of the internal swing at ss_cold. The step still moves with corner (see the offset bench's ``trim_step_mv``), so the untrimmed sigma is the lever.
     - ``offset_trimmed`` at all five corners, met in the CI run on commit 0d86e01 (schematic, worst 6.77 mV at ff_hot), with the median step at 1.20 mV a code at ss_cold and 6.55 mV at ff_hot against 3.33 mV at tt (see R15). The offset bench prints the measured step at each corner and sample, and ``make trim-sweep`` measures the step of 8 codes at four corners outside CI (``doc/trim_step.csv`` and its plot in the datasheet).
   * - R2
     - With VPRE far below VDD the input pair, mux and precharge PMOS starve at ss_cold and the access time doubles.
     - serious
     - DVPRE is 80 mV, under the ss_cold ceiling of about 90 mV set by the PMOS threshold, and the choice is written in ``design/design.spice``.
     - ``access_time`` and ``access_split`` at ss_cold.
   * - R3
     - With the wordline open through the decision, the split grows after SAE and the amplifier resolves anything from 6 to 100 mV, so no row can fail on offset.
     - serious
     - SAE_INT ends WLEN in a read. The split is taken across the amplifier inputs when SAE_INT crosses VDD/2. The access bench places SAE from a first run that finds the 30 mV point, and the column bench pulses the wordline itself to leave a settled 30 mV.
     - ``critical_column``; the column bench exits non-zero when the split at SAE_INT is outside 29 to 31 mV. ``access_split``.
   * - R4
     - Inputs were held only while CLK is high, but the wordline, WDEN and SAE_INT outlive the CLK fall, so an address or data change at the fall corrupts a row.
     - serious
     - Inputs are held from a setup time before CLK rises until the wordline, WDEN and SAE_INT are low after CLK falls. Every testbench moves inputs in the middle of the low phase.
     - ``checkerboard`` at five corners and ``checkerboard_inverse``. The hold bench (``make hold``, outside CI) walks A, D, WE and CE toward the CLK fall: no input had to be held past the fall at ss_cold or ff_hot (schematic, one run each, figures in the README's port timing). The setup time is not measured yet (``setup-bench`` in ``signoff/pending``).
   * - R5
     - The offset measured through the test pins on a bare amplifier differs from the offset of a read, because a read sees the mux, the bitline and the latch load.
     - serious
     - Test mode holds the wordlines and precharge off and keeps the selected mux on. The test gates have the mux gate sizes. The offset bench runs on a read slice with the control block, mux, bitline load and output latches.
     - ``offset_sigma``, ``offset_trimmed``; ``critical_column`` reads through the bitline with the code found through the test pins.
   * - R6
     - Searching one amplifier at a time makes the offset bench alone take hours of CPU.
     - serious
     - Each amplifier has its own test pins, so one firing serves the four searches. Every comparison of a search is one cycle of a single paused transient, so the kit is parsed and the operating point found once per search, and a bisection fires at the ends of its interval only where it never saw a decision on that side. Each bench was timed on one sample before its counts were fixed.
     - CPU time of each bench from the CI run, in the README.
   * - R7
     - The drawn core's DRC and LVS would be judged by no configuration.
     - serious
     - ``sa_core`` has its own configuration of kind analog, ``signoff/sa_core.toml``.
     - ``signoff run signoff/sa_core.toml``: DRC, LVS, extraction, ``core_offset_sigma`` (2.65 mV) and ``core_offset_mean`` (-1.38 mV) on the extracted core, and two planted faults, SIGNOFF PASS in the CI run on commit 0d86e01.
   * - R8
     - A 3 mV first step covers only about 30 mV of offset at tt and 24 mV at ss.
     - minor
     - The first step is kept near 3 mV and codes are picked from measured residuals, not from an assumed step. The routine places its first code from the nominal step, then measures the codes either side of the flip.
     - ``offset_trimmed``; the trim routine's tests with a nominal step 30% off the real one.
   * - R9
     - Energy was undercounted: an open wordline swings the bitlines fully, and a precharge sized for a full-swing restore is large.
     - serious
     - The wordline closes at SAE_INT. The precharge is sized for a 100 ns CLK-low phase at ss_cold, stated in the design file.
     - ``read_energy``.
   * - R10
     - The amplifier inputs keep a history-dependent residual after a full-swing write.
     - minor
     - A precharge and an equaliser sit on the mux common nodes.
     - ``checkerboard`` (alternating data on every bit); the column bench reads each value right after a full-swing write of the opposite one.
   * - R11
     - The passive corners acted on nothing.
     - minor
     - The corner parameter ``wire`` scales every estimated wire capacitor.
     - Every bench. ``make crossings`` runs the shortest benches with the wire loads of the other extreme against each process extreme, outside CI; it was not run yet (``crossings`` in ``signoff/pending``).
   * - R12
     - Adding trim step and noise to the model sigma biases the agreement ratio.
     - minor
     - The agreement row divides each die's untrimmed transistor offset by the model's mismatch-only sigma. Trim step and noise enter only the read-yield prediction.
     - ``model_agreement`` at all five corners, met in the CI run on commit 9fa6248 on 100 dies a corner (model and schematic): 0.987 at tt, 1.062 at ss_cold, 0.890 at ff_hot, 0.969 at sf_cold and 0.968 at fs_hot. The planted fault ``latch_nmos_minimum_length`` moved the model's sigma at tt to 5.48 and 6.89 mV against its 4 mV design target (row ``model_sigma_target``) and was caught in the same run.
   * - R13
     - The latch that held the old Q kicks one amplifier output mid-regeneration, so the offset depends on history.
     - serious
     - An identical inverter on each amplifier output isolates the latch, and the offset bench loads the amplifiers with these inverters and the real latch.
     - ``offset_trimmed``, whose comparisons each start from the latch state the previous one left. ``make history`` measures the untrimmed offset of every amplifier after Q held 1 and after it held 0 on 10 dies (schematic): the two differ by at most 0.08 mV, one search step, at tt and by -1.48 to +0.86 mV (sigma 0.35 mV over 40 amplifiers) at ss_cold.
   * - R14
     - The StrongARM resets both outputs high, the isolation inverters turn that into 0,0, and a NAND SR latch then drives both of its outputs high: every Q becomes 1 when SAE_INT falls and stays there. A bench that samples Q while SAE is high never sees it.
     - serious
     - The latch after the inverters is a NOR SR latch, whose hold state is 0,0.
     - ``checkerboard`` samples Q with SAE_INT low and precharge running; the offset and column benches read Q after SAE_INT has fallen.
   * - R15
     - The trim step does not track the corners. Measured as the same die's step at the corner over its step at its own process, 25 C and 0.6 V (k), on one amplifier with its read loads (schematic, nominal die and seeds 1 to 6, codes 4 and 8), the 1 um NMOS unit gives 0.51 to 0.66 at ss_cold, 1.43 to 1.47 at ff_hot, 0.60 to 0.68 at sf_cold and 1.03 to 1.10 at fs_hot. The first cut quoted 0.3 and 2.0 because it divided by the tt step. The internal nodes fall to a few mV within 2 ns of SAE_INT, and the latch then decides over 10 to 40 ns with both outputs near 0.2 V, where the input pair still acts and capacitance on the internal nodes no longer does.
     - serious
     - Four candidates were measured and eight more screened within the specification's structure (units on the internal nodes and on the outputs, either polarity, NMOS and PMOS together, lengths from 0.5 to 8 um, fixed banks up to four times larger). None reached 0.8 at ss_cold (best 0.72). An NMOS and PMOS unit on one line holds ff_hot at 1.27 but slows the decision at ss_cold by 2 to 8 ns, which the access time cannot take, so the 1 um NMOS unit is kept, inside the required 0.5 to 1.5 and outside the 0.8 to 1.2 target. The table is in the TRIM STEP section of ``design/design.spice``. The trim architecture did not change, so the plan was not reviewed again. The residual after trim is also kept down by mending R20, which had inflated it.
     - ``offset_trimmed`` at five corners and its stretch row. The offset bench prints ``trim_step_mv`` and, from code 3 up, ``step_ratio`` (k of each amplifier against its own trim point) at every corner. In the CI run on commit 0d86e01 (schematic) k was 0.49 to 0.77 at ss_cold (median 0.58, 14 amplifiers), 0.56 to 0.82 at sf_cold (5), 1.33 to 1.44 at ff_hot (2) and 1.00 to 1.16 at fs_hot (2), while ``offset_trimmed`` was met at every corner (worst 6.77 mV at ff_hot). With 1.2 um PMOS on the amplifier outputs in the output latch of R16 (CI run on commit 80866d5) the same run gave 0.38 to 0.88 at ss_cold, 1.33 to 1.66 at ff_hot and a worst of 7.17 mV. Those ratios rest on shifts of a few search bins. ``make trim-sweep`` measures the shift of 8 codes in 0.31 mV bins on 10 dies (schematic, ``doc/trim_step.csv``): k was 0.56 to 0.88 at ss_cold, 1.37 to 1.47 at ff_hot, 0.63 to 0.72 at sf_cold and 1.00 to 1.08 at fs_hot, all inside the required 0.5 to 1.5. With the output latch's earlier 1.2 um PMOS one amplifier of forty at ss_cold had 0.49. The target stays open (``trim-step-target`` in ``signoff/pending``).
   * - R16
     - At ss_cold the output latch took about 17 ns from the amplifier's decision to Q, the read that drives Q low crossing three slow stages, and the access time was 39.13 ns against 40 ns.
     - serious
     - Q is NOT(outp_b + q_b*outn). A read of 1 raises Q straight from the amplifier's outn and a read of 0 pulls it down from the isolation inverter, so neither waits for the latch to flip, and in the hold state Q is the inverse of q_b. A dummy gate on outp keeps both outputs loaded alike. The first fix, Q = NOR(q_b, outp_b), had mended the read of 0 only. The isolation PMOS and the outn PMOS of the driver are 0.6 um, because 1.2 um on the amplifier outputs raised the worst trimmed offset at ff_hot from 6.77 to 7.17 mV.
     - ``access_time`` at ss_cold: 22.38 ns with the read of 1 at 18.38 ns in the CI run on commit 0d86e01 (schematic core), 19.38 ns with the 1.2 um PMOS (commit 80866d5) and 29.45 ns in the CI run on commit edf8e3e. On the extracted core of the second compact drawing the same deck gave 31.87 to 39.37 ns, from 39.85 to 49.15 ns (``doc/failures/output-latch-decision-to-q.md``).
   * - R17
     - The wordline fell about 16 ns after SAE_INT at ss_cold, so the selected bitline and amplifier input kept discharging while the amplifier decided.
     - minor
     - A stronger WLEN pull-down, row pull-up and wordline driver NMOS. The access bench prints how long the wordline stays open after SAE_INT.
     - Access bench: 7.7 ns at ss_cold in the CI run on commit 0d86e01 (schematic), not yet within a few ns. A wordline-off line from sae_n, with a header on the drivers' supply and a pull-down on each wordline, gave 4.78 to 5.09 ns but 0.402 to 0.404 pJ a read against 0.4 pJ, so it was not kept (``doc/failures/wordline-open-after-sense-enable.md``, ``wordline-fall`` in ``signoff/pending``).
   * - R18
     - The checkerboard fired SAE 20 ns after CLK at 0.55 V while a 30 mV split needed 23.5 ns, and it printed no split.
     - serious
     - SAE is placed at 28/180 of the period after CLK. The deck prints the split of every read and the smallest of all of them.
     - Project row ``checkerboard_split``, at least 30 mV at five corners: 50.1 mV at ss_cold in the CI run on commit 0d86e01 (schematic).
   * - R19
     - WLEN reopened the wordline when SAE fell well before CLK, because the hold after sense enable was a delay.
     - serious
     - A NAND SR latch in the control block, set by SAE_INT and cleared when the access ends, holds WLEN low for the rest of the access.
     - Project row ``wlen_single_pulse`` on the wordline bench, exactly one pulse at ss_cold and ff_hot (two pulses with the delay), met in the CI run on commit 0d86e01 (schematic).
   * - R20
     - One ss_cold die stopped the offset bench with its flip point beyond -40 mV, and another kept 10.2 mV after trim. Each comparison was a transient of its own whose decision was Q 29 ns after SAE fell. On that die the operating point left one output latch at Q = 1 despite its nodeset, and at 0.55 V and 0 C Q takes up to 80 ns to fall, so a correct decision of 0 was read as 1.
     - serious
     - Decisions come from the amplifier outputs just before SAE falls and count only at the rails; an undecided amplifier keeps SAE high longer in the same firing, is fired once more and then fails the bench. Q must hold the decision just before the next firing. The comparisons of a search are cycles of one transient.
     - ``offset_trimmed`` at ss_cold: all 40 dies trimmed, worst 5.16 mV, in the CI run on commit 0d86e01 (schematic), and every sample at the other corners. The first cut's own search, rerun on the same 40 dies, stopped on die 1 alone (``doc/failures/trim-search-read-unsettled-latch.md``).
   * - R21
     - The column bench searched the wordline pulse on a read alone and then judged a read after a write, which moved the split out of its 29 to 31 mV window on 18 of 150 samples.
     - serious
     - Every trial of the search is a write of the opposite value followed by the read, in one running transient, and the judged read is the last trial. The search follows the split in the direction of the stored value, since at 85 C leakage parts the pair the wrong way under a short pulse.
     - ``critical_column`` at five corners, 30 samples each: every read right and every split within 29.21 to 30.76 mV in the CI run on commit 0d86e01 (schematic).
   * - R22
     - At ss_cold a 60 ns CLK-high phase leaves the drawn core's Q invalid when CLK falls; early SAE falls can leave Q wrong.
     - serious
     - Datasheet Timing gives CLK phases, SAE hold, Q sampling, drawn-core access.
     - Access deck waveform (ffe6719).
