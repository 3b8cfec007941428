Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases through it. A second reading of the plan added R14. Each row gives the failing case, how serious it was, what we changed, and the run that shows it now. Where that run is not built yet, the row says so, and the item stands in ``signoff/pending``.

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
     - ``offset_trimmed`` at all five corners, which is not met yet: in the CI run of commit 471abd5 (schematic) the measured step at ss_cold fell to 0.05 to 1.7 mV a code and one sample kept 10.2 mV (see ``doc/failures``). The offset bench prints the measured step at each corner and sample. The sweep of trim step against corner outside CI is not run yet.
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
     - ``checkerboard`` at five corners and ``checkerboard_inverse``. The hold bench that walks the input edge toward the CLK fall is not built yet.
   * - R5
     - The offset measured through the test pins on a bare amplifier differs from the offset of a read, because a read sees the mux, the bitline and the latch load.
     - serious
     - Test mode holds the wordlines and precharge off and keeps the selected mux on. The test gates have the mux gate sizes. The offset bench runs on a read slice with the control block, mux, bitline load and output latches.
     - ``offset_sigma``, ``offset_trimmed``; ``critical_column`` reads through the bitline with the code found through the test pins.
   * - R6
     - Searching one amplifier at a time makes the offset bench alone take hours of CPU.
     - serious
     - Each amplifier has its own test pins, so one transient fires all four and the four searches share it. One ngspice process serves a whole search, so the kit is parsed once per corner. Each bench was timed on one sample before its counts were fixed.
     - CPU time of each bench from the CI run, in the README.
   * - R7
     - The drawn core's DRC and LVS would be judged by no configuration.
     - serious
     - ``sa_core`` will get its own configuration of kind analog when it is drawn.
     - Not built yet; pending as ``sa_core-layout``.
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
     - Every bench. The passives-against-transistors crossing outside CI is not run yet.
   * - R12
     - Adding trim step and noise to the model sigma biases the agreement ratio.
     - minor
     - The agreement row will compare the model's mismatch-only sigma.
     - ``model_agreement``; the model is not built yet.
   * - R13
     - The latch that held the old Q kicks one amplifier output mid-regeneration, so the offset depends on history.
     - serious
     - An identical inverter on each amplifier output isolates the latch, and the offset bench loads the amplifiers with these inverters and the real latch.
     - ``offset_trimmed``. Every comparison of the offset bench starts from Q = 0; the run with alternating previous data is not built yet.
   * - R14
     - The StrongARM resets both outputs high, the isolation inverters turn that into 0,0, and a NAND SR latch then drives both of its outputs high: every Q becomes 1 when SAE_INT falls and stays there. A bench that samples Q while SAE is high never sees it.
     - serious
     - The latch after the inverters is a NOR SR latch, whose hold state is 0,0.
     - ``checkerboard`` samples Q with SAE_INT low and precharge running; the offset and column benches read Q after SAE_INT has fallen.
