# bhatrimsense datasheet

bhatrimsense is a 64-word by 4-bit SRAM hard macro in IHP SG13G2, built from sg13_lv MOS only, for near-threshold retention from 0.55 to 0.66 V over 0 to 85 C. The array holds 16 rows of 16 six-transistor cells, and a 4:1 column mux gives each of the four bits its own StrongARM sense amplifier. The amplifier inputs are precharged to VPRE, 80 mV below VDD, and the input pair is twice as wide as the enable tail (alpha = 2). Each amplifier is trimmed by a sign bit and four binary-weighted MOS-gate capacitors on its internal nodes, set from static pins. The trim code is found once, at 25 C and 0.6 V, through test pins that force a differential onto each amplifier.

Every figure below says whether it comes from the model, the schematic or the extracted layout, and which run made it. The macro figures come from the schematic: every block is its transistor netlist with junction areas and estimated wire loads. The four amplifiers with their trim (sa_core) are also drawn and signed off alone on their extraction.

## Functions

**Read.** With CE high and WE low, CLK rising starts an access. The control block releases the precharge, opens the wordline of the row chosen by A5..A2, and selects the column chosen by A1..A0 in every bit. The cell splits its bitline pair, and the split reaches the amplifier inputs through the mux. SAE, placed by the system once 30 mV stand on the inputs, fires the four amplifiers and closes the wordline. Q3..Q0 follow the decision and hold it until the next read, through the precharge and through writes.

**Write.** With CE and WE high, CLK rising opens the wordline and the write drivers pull the bitline chosen by D of each bit to ground through the mux. SAE is ignored.

**Test mode.** With TM high the wordlines and all precharge stay off, the mux of the column chosen by A1..A0 stays on, and TPn and TNn drive amplifier n's inputs through gates sized as the mux gates. SAE fires the amplifiers as in a read, so each sees the input network, kickback path, output load and sense-enable buffer of a read. Test mode serves the production trim and the offset measurements below.

**Trim.** TRIMn_4 is the sign and TRIMn_3..TRIMn_0 the magnitude of amplifier n's code, from -15 to +15. A positive code moves the flip point negative. At tt the step is 1.5 to 2.1 mV a code with the drawn core (extracted core listed in the macro, `signoff sim signoff/bhatrimsense.toml offset --corner tt --samples 2`, one run, with an earlier output latch), so its fifteen codes reach about half the offset that the core's schematic reaches at 3.33 mV a code (median over the offset bench's amplifiers with a non-zero code, schematic, CI run on commit 9fa6248). The pins are static and must be set before the first read.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.55 to 0.66 V |
| VPRE | analog input | precharge level of bitlines and amplifier inputs, VDD minus 80 mV |
| CLK | input | high is the access phase, low is precharge |
| CE, WE | input | chip enable, write enable |
| A5..A0 | input | A5..A2 select the row, A1..A0 the column of each bit |
| D3..D0 | input | write data |
| SAE | input | sense enable, asserted once 30 mV stand on the amplifier inputs and held high until shortly before CLK falls |
| Q3..Q0 | output | read data, held until the next read |
| TRIMn_4..TRIMn_0 (n = 0 to 3) | static input | trim code of amplifier n, bit 4 the sign |
| TM | static input | test mode |
| TPn, TNn (n = 0 to 3) | analog input | differential forced onto amplifier n in test mode |

## Timing

Every figure on this sheet from the whole-macro decks and the column bench was measured with these CLK phases, which the decks set at the sources from the supply at every process and temperature (the offset and model benches fire the amplifiers through the test pins on their own timing). A kit buffer drives each pin, so the pin follows its source by a few ns: at ss_cold the CLK pin rose 5.5 ns after its source edge began and stayed above VDD/2 for 78.6 ns.

| VDD | Period | CLK high | CLK low | Checkerboard reads Q, after the CLK source falls |
|---|---|---|---|---|
| 0.55 V | 180 ns | 80 ns | 100 ns | 30 ns |
| 0.60 V | 100 ns | 44.4 ns | 55.6 ns | 16.7 ns |
| 0.66 V | 60 ns | 26.7 ns | 33.3 ns | 10 ns |

The precharge is sized to restore a bitline from 0 V within the 100 ns CLK-low phase at ss_cold.

Access at ss_cold, from wordline rise to Q at VDD/2, is 22.4 ns against the 40 ns limit, with 39.0 mV across the amplifier inputs when SAE_INT reaches them (schematic, CI run on commit 9fa6248). SAE fired 26.2 ns after CLK in that bench, both at their sources, and the wordline stayed open 7.7 ns after SAE_INT. With the drawn core the access is longer: 24.87 to 28.45 ns over the four bits (extracted core listed in the macro, `signoff sim signoff/bhatrimsense.toml access --corner ss_cold`, one run, with 1.2 um PMOS on the amplifier outputs in the output latch rather than the present 0.6 um; on the schematic core the access was 19.38 ns with 1.2 um and is 22.38 ns with 0.6 um, CI runs on commits 80866d5 and 0d86e01).

The access deck at ss_cold, rerun from the CI run on commit ffe6719 with its nodes written out (schematic), gives the read cycle from the CLK pin crossing VDD/2:

| Event | Time after CLK rises |
|---|---|
| SAE pin crosses VDD/2 | 24.8 ns |
| wordline crosses VDD/2 | 30.1 ns |
| SAE_INT crosses VDD/2 | 36.2 ns |
| Q of a read of 1 crosses VDD/2, reaches 90% of VDD | 48.5 ns, 53.8 ns |
| Q of a read of 0 crosses VDD/2, reaches 10% of VDD | 52.5 ns, 54.1 ns |
| SAE pin falls through VDD/2 | 74.3 ns |
| CLK pin falls through VDD/2 | 78.6 ns |
| SAE_INT falls through VDD/2 | 84.2 ns |

Q may be sampled from 30/180 of a period after the CLK source falls, as the checkerboard reads it, until the next read's SAE. A CLK pin held high for 60 ns at ss_cold is too short. On the core's schematic Q settles 54.1 ns after CLK, about 6 ns before such a phase ends. With the drawn core Q crossed VDD/2 55.0 to 58.6 ns after CLK (its access added to the 30.1 ns wordline rise) with an output latch that was 3 ns faster on the schematic core than the present one. With the present latch Q therefore settles about 60 to 63 ns after CLK (estimated from these figures; a 60 ns phase was not run here), so it is not yet valid when a 60 ns phase ends, and Q sampled at the CLK fall can be wrong.

SAE must stay high until shortly before CLK falls. The checkerboard, access, energy and column benches drop it at their sources 4 to 5 ns before the CLK source falls at 0.55 V (4/180 to 5/180 of the period at every supply), and every read there was right. At ss_cold SAE_INT followed the SAE pin by 11.4 ns on the core's schematic (table above) and by 17.4 ns on an earlier drawing of the core (the access deck rerun with its nodes written out, extracted core), and Q then took another 12 to 18 ns on the schematic and about 40 ns on that drawing, so an SAE pulse that falls well before CLK can leave Q wrong at ss_cold. No bench checks Q after a shorter SAE pulse, so no shorter width is given. The control block keeps the wordline closed however early SAE falls, but that holds the wordline only: the wordline-pulse row below checks the wordline and not Q.

There are no input registers. A, D, WE and CE must be stable from before CLK rises until the wordline, WDEN and SAE_INT are low again after CLK falls. Every testbench moves them in the middle of the low phase.

The hold bench (`make hold`) writes word 5 while one input at a time moves at a delay from the CLK fall that it walks from 6 ns after to 30 ns before in 2 ns steps, and then checks every cell of the array at the next CLK rise. The table gives, for each input, the last change that still left the array right and the first that did not, measured between the pins at VDD/2 (schematic, `signoff sim signoff/bhatrimsense.toml hold --corner ss_cold` and `--corner ff_hot`, one run each).

| Input | ss_cold, last pass | ss_cold, first fail | ff_hot, last pass | ff_hot, first fail |
|---|---|---|---|---|
| A5..A0 (to word 58) | 10.0 ns before CLK falls | 12.0 ns before | 0.0 ns before | 2.0 ns before |
| D3..D0 | 4.5 ns before | 6.4 ns before | 0.1 ns before | 2.1 ns before |
| WE | 30.5 ns before | none on the walk | 24.0 ns before | 26.0 ns before |
| CE | 28.8 ns before | none on the walk | 23.9 ns before | 25.9 ns before |

No input had to be held after the CLK fall in these runs, so the rule above leaves the whole wordline fall as margin. At ff_hot the address and data have no margin before the fall, within the walk's 2 ns resolution.

The setup bench (`make setup-time`) writes word 5 with 1111 into an array of zeros while one input at a time keeps its earlier value (word 58, data 0000, WE or CE low) until a time that it walks from 1/9 of a period before the CLK rise to 68/180 of a period after it, in steps of 1/45 of a period (4 ns at ss_cold, 1.33 ns at ff_hot), and then checks every cell at the end of the CLK-low phase. The table gives the last change that still left the array right and the first that did not, between the pins at VDD/2 (schematic, `signoff sim signoff/bhatrimsense.toml setup --corner ss_cold` and `--corner ff_hot`, one run each).

| Input | ss_cold, last pass | ss_cold, first fail | ff_hot, last pass | ff_hot, first fail |
|---|---|---|---|---|
| A5..A0 (from word 58) | 30.8 ns after CLK rises | 34.9 ns after | 1.3 ns after | 2.6 ns after |
| D3..D0 | 66.6 ns after | none on the walk | 22.6 ns after | none on the walk |
| WE | 50.6 ns after | 54.6 ns after | 22.6 ns after | none on the walk |
| CE | 47.7 ns after | 51.7 ns after | 22.8 ns after | none on the walk |

Every input could still arrive after the CLK rise in these runs, so the rule above holds with margin. The address at ff_hot has the least, because the wordline opens within a few ns of CLK there. Both address trials at ff_hot were rerun outside the bench from the same deck with their nodes written out: with the address 1.4 ns after the CLK rise the wordline of word 58 rose to 0.49 V before it fell and its cells moved by 31 mV at most, and with the address 2.7 ns after the rise that wordline opened fully, bit 0 of word 58 was written with 1, and the trial counted 8 cells wrong.

## Production trim

The trim routine (`python3 -m trim`, also run inside the offset bench) works at 25 C and 0.6 V with TM high and all four amplifiers fired together:

1. Set every code to 0 and bisect each amplifier's flip point through TPn and TNn, over plus and minus 20 mV first and plus and minus 40 mV where a flip lies outside (the routine's defaults).
2. Place a first code from the nominal step and measure the residual there.
3. Measure the codes on either side of the flip point that this residual implies, and keep the code with the smallest residual. A tie goes to the smaller magnitude.
4. Write the trim table and program the TRIM pins from it.

A comparison counts only when each amplifier has parted its outputs to the rails and Q still holds that decision after the amplifier reset. An amplifier that has not decided is given more time in the same firing and then one firing at a tighter tolerance, after which the search stops without a code. It never guesses.

The trim table is a CSV file with one row per amplifier:

| Column | Content |
|---|---|
| amplifier | 0 to 3 |
| code | -15 to +15 |
| sign | TRIMn_4 |
| bit3, bit2, bit1, bit0 | TRIMn_3 to TRIMn_0 |
| residual_mv | flip point at the chosen code, mV |
| untrimmed_mv | flip point at code 0, mV |

## Results

Every row was judged in the CI run on commit 9fa6248: the macro's rows by `signoff run signoff/bhatrimsense.toml` (schematic) and the drawn core's rows by `signoff run signoff/sa_core.toml` (extracted, capacitance only). Both ended SIGNOFF PASS. Stretch rows gate nothing.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| checkerboard read back, all 64 words | 0 bits | 0 | every corner | schematic |
| inverse checkerboard read back | 0 bits | 0 | tt | schematic |
| offset sigma before trim | at most 12 mV | 3.21 mV | tt, 100 samples | schematic |
| offset sigma before trim, stretch | at most 8 mV | 3.21 mV | tt, 100 samples | schematic |
| offset magnitude after trim | at most 8 mV | 6.77 mV | ff_hot, 40 samples a corner | schematic |
| offset magnitude after trim, stretch | at most 4 mV | 6.77 mV, missed | ff_hot | schematic |
| critical column read after trim, 30 mV split | 0 bits | 0 | 30 samples a corner | schematic |
| wordline rise to latched data | at most 40 ns | 22.38 ns | ss_cold | schematic |
| split at the amplifier inputs when sense enable reaches them | at least 30 mV | 39.05 mV | ss_cold | schematic |
| read energy per word | at most 0.4 pJ | 0.375 pJ | tt | schematic |
| transistor offset over model sigma, sigma of the ratio | 0.8333 to 1.25 | 0.890 (worst), 0.890 to 1.062 | every corner, 100 samples | model and schematic |
| offset spread before trim from the model, design target | at most 4 mV | 3.24 mV | tt, samples 1 and 2 | model |
| smallest split at SAE_INT over the checkerboard reads | at least 30 mV | 50.1 mV | ss_cold | schematic |
| wordline pulses in one CLK-high phase with an early SAE fall | exactly 1 | 1 | ss_cold, ff_hot | schematic |
| offset sigma before trim of the core alone | at most 12 mV | 2.65 mV | tt, 50 samples | extracted |
| mean offset before trim of the core alone | -3 to 3 mV | -1.38 mV | tt, 50 samples | extracted |

In that run the worst trimmed offset was 2.10 mV at tt, 5.16 mV at ss_cold, 6.77 mV at ff_hot, 3.37 mV at sf_cold and 2.94 mV at fs_hot, over 160 amplifiers a corner (400 at tt).

## Offset model

The model (`model/`) predicts the amplifier's untrimmed offset spread at a corner from the kit's device statistics, following Ryan and Calhoun, Minimizing Offset for Latching Voltage-Mode Sense Amplifiers for Sub-threshold Operation (sections 2 to 4). Each device pair adds a term, its sensitivity times its pair's threshold spread, and independent terms add in power. The inputs are measured at the corner by two block benches:

- The threshold spread of each device size, from 50 separate instances of that size in one run, at a constant current of 10 nA times W/L and 50 mV drain voltage. The latch NMOS's subthreshold slope S comes from the same gate sweep.
- The sensitivity of the flip point to each device, from copies of the amplifier without mismatch, each with one device's threshold moved by plus and minus its own spread. Every copy carries the read path's own column (mux, precharge, write driver and bitlines) and the output latch, and a sg13g2_buf_4 drives its sense enable. The copies are read against two reference copies at plus and minus 1 mV when the reference's output difference has grown to 5% of VDD. The input pair's current factor is moved the same way, and one copy at code +1 gives the trim step.

The terms at each corner, as the mean over the 100 samples of the CI run on commit 9fa6248 (model, mV):

| Term | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| input pair threshold | 1.57 | 1.57 | 1.87 | 1.60 | 1.64 |
| input pair current factor | 0.10 | 0.04 | 0.24 | 0.08 | 0.15 |
| latch NMOS threshold | 1.83 | 1.08 | 3.87 | 1.48 | 2.31 |
| latch PMOS threshold | 0.09 | 0.01 | 0.11 | 0.00 | 0.05 |
| output reset PMOS threshold | 0.18 | 0.04 | 0.00 | 0.04 | 0.17 |
| fixed trim bank threshold | 0.36 | 0.24 | 0.32 | 0.29 | 0.34 |
| test gate PMOS threshold | 2.13 | 1.85 | 1.73 | 2.19 | 1.89 |
| total, mismatch only | 3.26 | 2.68 | 4.67 | 3.11 | 3.44 |
| transistors, untrimmed sigma of amplifier 0 | 3.20 | 2.83 | 4.11 | 3.01 | 3.30 |
| sigma of transistor offset over model sigma | 0.987 | 1.062 | 0.890 | 0.969 | 0.968 |

The latch NMOS share (its sensitivity) is 0.33 at tt, 0.20 at ss_cold, 0.70 at ff_hot, 0.27 at sf_cold and 0.42 at fs_hot. The paper's attenuation 10^(-(VDD - VPRE)/2S), with S measured at the corner, gives 0.29, 0.25, 0.36, 0.26 and 0.36. The two are within 0.05 of each other at tt and at the cold corners, but the measured share is 1.2 times the paper's at fs_hot and about twice at ff_hot. The model uses the measured share and prints the paper's attenuation beside it. The test gates that serve production trim carry a term as large as the input pair's, well above the 1 mV we had budgeted for test-gate and mux-gate kickback.

The agreement row divides each die's untrimmed transistor offset (amplifier 0, bisected on the read slice of the offset bench) by that die's model sigma, and asks for the ratio's sigma over 100 dies to lie between 1/1.2 and 1/0.8 at every corner. Sensitivities first taken on a lumped input capacitance missed at ff_hot (0.737), which is recorded in `doc/failures/model-lumped-amplifier-inputs.md`.

### Offset against VDD minus VPRE

![offset against VDD minus VPRE](offset_vs_dvpre.png)

`make sweep` runs `sweeps/offset_vs_dvpre.py`, which draws the model's sigma at tt for alpha of 1, 2 and 4 over VDD minus VPRE from 0 to 100 mV, and the transistors' untrimmed sigma for alpha = 2 at four points on 30 dies (model and schematic, `doc/offset_vs_dvpre.csv` names the commands). The spread falls as the inputs move below VDD, as the paper's attenuation of the latch NMOS share predicts. At alpha = 2 the model gives 4.39 mV with the inputs at VDD and 3.12 mV at 80 mV below it, against 4.21 and 3.25 mV on the transistors. Alpha of 1 and 4 move the model's figure by at most 0.4 mV, and by less than 0.1 mV from 60 mV on, so alpha is set by regeneration at ss_cold rather than by offset.

### Read yield against bitline split

![read yield](read_yield.png)

`sweeps/read_yield.py` gives the read failure probability of one amplifier against the split at its inputs, from the model at tt and ss_cold, untrimmed and trimmed (model, `doc/read_yield.csv`). The comparator noise in it is an estimate. ngspice has no periodic noise analysis, so the noise comes from a .noise analysis with the amplifier held at its decision point, integrated over the bandwidth of its integration window. Trimmed, the residual offset is spread evenly over one trim step.

For a failure probability of 1e-6 a read needs 14.7 to 16.4 mV at the inputs untrimmed and 6.6 mV trimmed at tt, and 14.1 to 14.9 mV and 8.4 mV at ss_cold, over the two samples of each run, with 1.15 and 1.73 mV rms of estimated noise. The noise deck puts the same read column on the amplifier inputs as the sensitivity bench. The 30 mV at which SAE is placed leaves margin in either case.

### Trim step against corner

![trim step](trim_step.png)

`sweeps/trim_step.py` measures the step of 8 codes at each process corner against the same die at 25 C and 0.6 V (10 dies), and the worst trimmed offset of the offset bench at each corner (20 dies), schematic (`doc/trim_step.csv`). The step follows the corner. Its ratio k to the same die's step at 25 C and 0.6 V has a median of 0.69 at ss_cold, 1.40 at ff_hot, 0.67 at sf_cold and 1.04 at fs_hot (0.56 to 1.47 over all amplifiers), so a code found at the trim point over-trims at ff_hot and under-trims at the cold corners. The worst trimmed offset over 20 dies was 1.91 mV at tt, 5.16 mV at ss_cold, 5.55 mV at ff_hot, 3.37 mV at sf_cold and 2.81 mV at fs_hot.

## Standby leakage

The standby current was taken from a transient after the clock stops low, over the last 1 us of a 20 us standby after four writes, because an operating point can settle a latch in its metastable state (schematic, `python3 sweeps/leakage.py`, `doc/leakage.csv`).

| Process, 85 C | VDD | VDD current | VPRE current | Power |
|---|---|---|---|---|
| tt | 0.55 V | 168.5 nA | 51.4 nA | 116.9 nW |
| tt | 0.60 V | 176.1 nA | 52.9 nA | 133.2 nW |
| tt | 0.66 V | 185.4 nA | 54.7 nA | 154.1 nW |
| ff | 0.55 V | 970.1 nA | 518.3 nA | 777.2 nW |
| ff | 0.60 V | 1011.5 nA | 533.1 nA | 884.1 nW |
| ff | 0.66 V | 1061.4 nA | 550.2 nA | 1019.6 nW |

![standby leakage](leakage.png)

## Area

The drawn core (four amplifiers with their trim, test gates and decode) measures 101.02 by 127.28 um, 12,858 um2, from its GDS.

The rest of the macro is not drawn, so its area is an estimate. It holds 2,046 MOS outside the core: 1,536 in the array and 510 in the row decoder, control, column mux, precharge, write drivers and output latches. At the density of the kit's sg13g2_inv_1 (1.44 by 3.78 um for two MOS, 2.72 um2 a device) they take about 5,570 um2, or about 7,950 um2 at 70% utilisation. With the core, the macro comes to about 21,000 um2. The estimate assumes the bitcell is drawn at the density of the kit's logic cells, so the array's share (about 4,200 um2 of devices) is its least certain part.

## Not covered

- SAE comes from the system, which must place it once 30 mV stand on the amplifier inputs. A replica bitline that times sense enable inside the macro is a later step.
- The macro benches simulate the core's schematic. With the present drawing listed in the macro, the read energy at tt was 0.464 pJ against 0.4 pJ, and its longer access and smaller trim step are given under Timing and Functions, so the extracted core is not in the macro figures above.
- Comparator noise is an estimate from .noise, not a periodic noise analysis, and no transient here includes noise.
- The trim step ratio k is outside the 0.8 to 1.2 band we aim at (0.56 to 0.88 at ss_cold and 1.37 to 1.47 at ff_hot on 10 dies), although the trimmed offset meets its limit at every corner.
- The wordline closes 7.7 ns after SAE_INT at ss_cold rather than within a few ns.
- The whole sign-off took 845.3 CPU-minutes in the CI run on commit 5eb0216 (the same simulations took 832.0 on commit ffe6719, 639.5 on commit 9fa6248 and 561.9 on commit 764e005), over the 220 that a two-core CI machine can take within its time limit.
