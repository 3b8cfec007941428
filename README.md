# bhatrimsense

bhatrimsense is a 64-word by 4-bit SRAM hard macro (16 by 16 six-transistor cells) in IHP SG13G2, built from sg13_lv MOS only. It holds data for an always-on accelerator in near-threshold retention, from 0.55 to 0.66 V over 0 to 85 C. Its main figure is the trimmed offset of its sense amplifiers. Each bit is read by a StrongARM latch whose inputs are precharged to VPRE, 80 mV below VDD, with an input pair sized against its enable tail, and each amplifier is trimmed by a sign bit and four binary-weighted MOS-gate capacitors set from static pins. The trim code is found once, at 25 C and 0.6 V, by a production routine that forces a differential through test pins.

The datasheet for users of the macro is [doc/datasheet.md](doc/datasheet.md): functions, ports and timing, the production trim and its table, every result with its source, the offset model, the sweeps, leakage and area.

Every block is a hand-written transistor netlist. The four amplifiers with their trim (sa_core) are also drawn, by a klayout.db script, and signed off alone on their extraction. The macro benches still simulate the core's schematic with the other blocks' estimated wire loads: with the drawn core the access time is met, but the read energy is over its limit and the trim search at ss_cold stopped on one die (see the drawn core below).

## Block diagram

```
            A[5:2]                                   VPRE
              |                                        |
        +-----v------+   WL[15:0]   +------------------v------------------+
CLK --->| row_decoder|------------->| array 16 x 16 bitcells  + precharge |
CE  --->| NAND3 + WL |              | BL/BLB[15:0], equalise, PRE_N       |
WE  --->| drivers    |              +------------------+------------------+
 |      +-----^------+                                 | 16 pairs
 |            | WLEN                       +-----------v-----------+
 |      +-----+------+  PRE_N, SEL[3:0]    | column_mux 4:1 (x4)   |<-- A[1:0]
 +----->| control    |-------------------->| write_driver (x4)     |<-- D[3:0]
SAE --->| static CMOS|  WDEN, SAE_INT      +-----------+-----------+
TM  --->|            |                                 | 4 pairs at VPRE
        +------------+                     +-----------v-----------+
TP0..3, TN0..3 --------------------------->| sa_core: 4 StrongARM  |
TRIM0..3[4:0] ---------------------------->| trim caps, test gates |
                                           +-----------+-----------+
                                                       |
                                           +-----------v-----------+
                                           | output_latch (x4)     |---> Q[3:0]
                                           +-----------------------+
```

## Results

Every figure here comes from one run of `.ci/run` (which runs `make ci`) on commit 5eb0216, in a clean clone with an empty HOME and nothing beside it, on an 8-core machine with nothing else running. It took 108.4 minutes and 845.3 CPU-minutes. The runs on commits ffe6719 and 9fa6248, whose circuits and benches are the same, and on commit 764e005, which differs only in how the noise estimate's column is written, printed the same tables in 106.8, 81.8 and 71.9 minutes (832.0, 639.5 and 561.9 CPU-minutes). `signoff run signoff/sa_core.toml` and `signoff run signoff/bhatrimsense.toml` both ended SIGNOFF PASS, and the three planted faults were caught. The macro's figures come from the schematic: every block, the core included, is its transistor netlist with estimated wire loads. The model agreement row compares the offset model with the same schematic. Stretch rows gate nothing. The tables are the ones that run wrote, and the datasheet ([doc/datasheet.md](doc/datasheet.md)) gives every row with its source.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard written to all 64 words and read back | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| inverse checkerboard written to all 64 words and read back | at most 0 | 0 | bits | tt inverse=1 | 0 | 0 | met on the schematic |
| offset sigma before trim | at most 12 | 3.2118 | mV | tt, sigma of 100 samples | 3.2118 | 3.2118 | met on the schematic |
| offset sigma before trim, stretch | at most 8 | 3.2118 | mV | tt, sigma of 100 samples | 3.2118 | 3.2118 | met on the schematic (stretch) |
| offset magnitude after trim, code found at 25 C and 0.6 V | at most 8 | 6.766 | mV | ff_hot sample 40 | 0.016 | 6.766 | met on the schematic |
| offset magnitude after trim, stretch | at most 4 | 6.766 | mV | ff_hot sample 40 | 0.016 | 6.766 | missed on the schematic (stretch) |
| critical column read after trim, 30 mV across the amplifier inputs when it fires | at most 0 | 0 | bits | tt sample 1 | 0 | 0 | met on the schematic |
| wordline rise to latched data | at most 40 | 22.381 | ns | ss_cold | 18.384 | 22.381 | met on the schematic |
| split across the amplifier inputs when sense enable reaches them | at least 30 | 39.046 | mV | ss_cold | 39.046 | 39.091 | met on the schematic |
| read energy per four-bit word, every supply | at most 0.4 | 0.37497 | pJ | tt | 0.37497 | 0.37497 | met on the schematic |
| transistor offset over model sigma; within 20% means 1/1.2 to 1/0.8 | at least 0.8333, at most 1.25 | 0.89047 |  | ff_hot, sigma of 100 samples | 0.89047 | 1.0624 | met on the schematic |
| offset spread before trim from the model, mismatch only, at tt | at most 4 | 3.244 | mV | tt sample 1 | 2.875 | 3.244 | met on the schematic |
| smallest split across the amplifier inputs at SAE_INT over the checkerboard reads | at least 30 | 50.121 | mV | ss_cold | 50.121 | 573.73 | met on the schematic |
| wordline pulses in one CLK-high phase of a read whose SAE falls well before CLK | at least 1, at most 1 | 1 | pulses | ss_cold | 1 | 1 | met on the schematic |

The drawn core, on its extraction at tt (capacitance only):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| offset sigma before trim of the extracted core alone, with its read loads | at most 12 | 2.6508 | mV | tt, sigma of 50 samples | 2.6508 | 2.6508 | met |
| mean offset before trim of the extracted core alone (its systematic offset) | at least -3, at most 3 | -1.3812 | mV | tt, mean of 50 samples | -1.3812 | -1.3812 | met |

What the runs showed beyond the tables (the bullets on the trim, the critical column, the access bench and the checkerboard were read from the run on commit 0d86e01, whose circuits and benches are those of commit 9fa6248, and whose rows printed the same figures):

- Model agreement, the sigma of transistor offset over model sigma on 100 dies a corner: 0.987 at tt, 1.062 at ss_cold, 0.890 at ff_hot, 0.969 at sf_cold and 0.968 at fs_hot. The model's mismatch-only sigma was 3.26, 2.68, 4.67, 3.11 and 3.44 mV, against 3.20, 2.83, 4.11, 3.01 and 3.30 mV of untrimmed transistor offset on amplifier 0. With the latch NMOS at minimum length (the planted fault) the model's sigma at tt was 5.48 and 6.89 mV on samples 1 and 2.
- Worst offset after trim, over 160 amplifiers a corner (400 at tt): 2.10 mV at tt, 5.16 mV at ss_cold, 6.77 mV at ff_hot, 3.37 mV at sf_cold and 2.94 mV at fs_hot. Over 4 mV: 15 amplifiers at ff_hot, 1 at ss_cold and none elsewhere. With 1.2 um PMOS on the amplifier outputs in the output latch (CI run on commit 80866d5) the worst was 7.17 mV at ff_hot with 22 amplifiers over 4 mV, and 3.97 mV at ss_cold (`doc/failures/output-latch-decision-to-q.md`).
- Median trim step: 3.33 mV a code at tt, 1.20 at ss_cold, 6.55 at ff_hot, 1.89 at sf_cold and 3.99 at fs_hot. The step ratio k of the amplifiers with a code of 3 or more (the same amplifier's shift at the corner over its shift at its own process, 25 C and 0.6 V) was 0.49 to 0.77 at ss_cold (median 0.58, 14 amplifiers), 0.56 to 0.82 at sf_cold (median 0.63, 5), 1.33 to 1.44 at ff_hot (2) and 1.00 to 1.16 at fs_hot (2).
- The critical column read every value right in all 150 samples, with 29.21 to 30.76 mV across the amplifier inputs at SAE_INT.
- The access bench fired SAE 26.2 ns after CLK at ss_cold, and the wordline stayed open 7.7 ns after SAE_INT.
- The checkerboard deck reads the split 2 to 6 mV lower than the same deck at reltol 1e-4 (`doc/failures/checkerboard-cpu.md`), so its split row errs on the safe side.

### CPU time

Each ngspice run is single-threaded. The command benches print their own CPU time (cpu_s, ngspice included); the deck runs are given by their wall time in the same run (from the times of their netlist and log files), with no more runs than cores.

| Bench | Runs | CPU a run | CPU-minutes |
|---|---|---|---|
| checkerboard | 6 | 26.1 (ff_hot) to 29.5 min (sf_cold) | 169.6 |
| offset | 260 | 29.2 s (tt) to 59.5 s (ss_cold), mean of each corner | 178.0 |
| column | 150 | 72.5 s (fs_hot) to 91.9 s (ss_cold), mean of each corner | 206.2 |
| model | 500 | 25.8 s (fs_hot) to 42.5 s (ss_cold), mean of each corner | 265.1 |
| access | 1 | 2.8 min | 2.8 |
| energy | 1 | 1.2 min | 1.2 |
| wordline | 2 | 0.7 min | 1.4 |
| core_offset on the extracted core, and the core's planted faults | 100 | 9.9 s (rows) and 10.5 s (faults), mean | 17.0 |
| planted model fault (model_sigma_target rerun at tt) | 2 | 28.4 to 30.7 s | 1.0 |
| whole `.ci/run`, user and system time | | | 845.3 |

That is well over the 220 CPU-minutes that CI can take, so CI would not finish within 120 minutes on two cores. The model row alone takes 176 to 278 CPU-minutes (runs on commits 764e005, 9fa6248, ffe6719 and 5eb0216), against about 40 budgeted. Each of its samples reruns the device-spread bench (about 1 s), the sensitivity bench (17 copies of the amplifier with their columns, about 9 s, of which about 4 s is netlist expansion of the kit's device subcircuits) and the six-comparison bisection on the read slice (about 8 s). The same simulations took 561.9 CPU-minutes on commit 764e005, 639.5 on commit 9fa6248, 832.0 on commit ffe6719 and 845.3 on commit 5eb0216, with eight runs sharing the machine throughout, so one run's CPU time varies by 30% or more on this machine. The run on commit 1c6d72a, before the output latch changed, took 304.6 CPU-minutes (checkerboard 102.9, offset 88.4, column 101.5), and the same simulations on commit 1ec8066 took 362.2 CPU-minutes (47.4 minutes). The checkerboard is held by the 2,332 kit MOS that every Newton step evaluates and by the edges of its sources (`doc/failures/checkerboard-cpu.md`), and the offset and column benches by about 0.9 CPU-s a warm comparison cycle of the read slice (`doc/failures/offset-column-cpu.md`). No row or sample was cut. The item stands in `signoff/pending` as `cpu-budget`.

## Ports and timing

The pins, their timing rule and the setup and hold walks at ss_cold and ff_hot are in the [datasheet](doc/datasheet.md#ports). In short, A, D, WE and CE must be stable from before CLK rises until the wordline, WDEN and SAE_INT are low again after CLK falls, SAE is placed by the system once 30 mV stand on the amplifier inputs and held high until shortly before CLK falls, and Q is read after CLK falls. The datasheet gives the CLK phases of each supply (80 ns high and 100 ns low at 0.55 V) and when Q may be sampled.

## Operation

In a read, CLK rises and the control block releases the precharge (PRE_N high). WLEN follows PRE_N, so no wordline opens onto a bitline that is still precharging. The cell splits its pair, and the split reaches the amplifier inputs through the column mux. SAE then raises SAE_INT, which fires the four amplifiers and ends WLEN, so the split stops growing while the amplifiers decide. A latch in the control block, set by SAE_INT and cleared when the access ends, keeps WLEN low for the rest of the access however early SAE falls. That holds for the wordline only: the data need SAE high until shortly before CLK falls (datasheet, Timing). An identical inverter on each amplifier output feeds a NOR SR latch, which holds Q through the amplifier reset, the precharge and later writes. Q is NOT(outp_b + q_b·outn): a read of 1 raises Q straight from the amplifier's outn and a read of 0 pulls it down from the isolation inverter, so neither waits for the latch to flip. When CLK falls, PRE_N falls only after WLEN and WDEN are low. In a write, SAE_INT is held low and WDEN pulls the bitline chosen by D to ground through the mux.

In test mode (TM high) the wordlines and all precharge are held off, the mux of the column chosen by A1..A0 stays on, and TPn and TNn drive amplifier n's inputs through gates sized as the mux gates. The amplifier then sees the input load, kickback path, output load and SAE_INT buffer of a read.

### Production trim

The routine in `trim/` runs at 25 C and 0.6 V and searches all four amplifiers with the same firings. It bisects each amplifier's untrimmed offset through TPn and TNn, places a first code from the nominal step, measures the residual there, and then measures the codes on either side of the flip point that this residual implies. The code with the smallest residual wins, and a tie goes to the code of smaller magnitude. The routine writes the trim table (amplifier, code, sign and magnitude bits, residual, untrimmed offset).

A comparison counts only when each amplifier has parted its outputs to the rails before SAE falls, and Q must still hold that decision after the amplifier reset, just before the next firing. Where an amplifier has not decided, or its latch has not followed, SAE is held high longer in the same firing, and one still undecided after 120 ns (150 ns at 0 C) is fired once more with 400 ns at reltol 1e-4, after which the search stops. It never guesses. In the benches every comparison is one cycle of a single paused transient, as on a tester, so the latch starts from the previous result. The command-line routine (`python3 -m trim`) runs one ngspice batch per comparison and reads Q. An ngspice log that is missing, garbled, reports an error or leaves an amplifier undecided stops either.

## Design choices

`design/design.spice` holds DVPRE, the input pair size and alpha = WIN/WEN with their reasons. DVPRE is 80 mV, under the ss_cold ceiling of about 90 mV set by the PMOS threshold, because the mux and precharge conduct with VSG = VPRE only. Alpha is 2, since at 8 the latch did not regenerate at ss_cold (see `doc/failures/`). The precharge is sized for a 100 ns CLK-low phase at ss_cold.

The trim unit is a 1 um NMOS gate on each internal node, switched by its channel. Twelve units and banks were compared by k, the step at a corner over the same die's step at its own process, 25 C and 0.6 V (table in the design file). None reached 0.8 at ss_cold, because the internal nodes have fallen within 2 ns of SAE_INT and the latch decides afterwards, where capacitance on those nodes no longer acts. The kept unit gives k of 0.51 to 0.66 at ss_cold and 1.43 to 1.47 at ff_hot (schematic, seven dies), and its first step is 3.5 mV at tt. Over codes 0 and plus and minus 8 on 10 dies (`make trim-sweep`, schematic, `doc/trim_step.csv`) k was 0.56 to 0.88 at ss_cold, 1.37 to 1.47 at ff_hot, 0.63 to 0.72 at sf_cold and 1.00 to 1.08 at fs_hot. Every amplifier is within the 0.5 to 1.5 required, and only fs_hot is within the 0.8 to 1.2 aimed at (`doc/failures/trim-step-corner-drift.md`). With the output latch's earlier 1.2 um PMOS on the amplifier outputs one amplifier of forty at ss_cold had 0.49.

## The drawn core

`layout/sa_core.py` draws sa_core from the cell netlists with the kit's PCells (`make layout`, into `build/`). The input pair and tail of each amplifier are split into halves on a centroid tier in the order A B C D D C B A between end dummies. That tier has an NMOS row on each side of its channel: one input's half and the tail's half lie in the lower row and the other input's half above them, and the second half of each amplifier swaps the rows and is drawn mirrored, so the tier is symmetric with p and n exchanged. The other devices on each amplifier's own nodes sit whole in a body just above or below that tier, and the trim decode takes the two outer tiers. Substrate ties stand every 8 um. On the centroid tier each amplifier's tracks form one stack between VSS shields, with the inputs next to the shields and the tail between the internal nodes, which fall with it. In a body the p and n nets are mirror images about a central lane, with an empty row beside the internal nodes and on either side of SAE_INT. The core measures 101.02 by 127.28 um (12,858 um2). `signoff run signoff/sa_core.toml` passes DRC, LVS, extraction (capacitance only), both planted faults, the locked row on the core's offset sigma (2.65 mV against 12 mV) and a project row on its mean, the systematic offset (-1.38 mV, at most one trim step), both on the extraction at tt over 50 samples. `layout/kit_rules.py` measures LU.b and the wide-metal spacing rules on the GDS (`make kit-rules`, no violations).

The extraction puts 21.6 to 24.7 fF of wire on each internal node (xp and xn matched within 0.15 fF), 9.9 to 10.3 fF on each output and 55.8 fF on SAE_INT. Each input has 4.0 fF to its tail, down from 13.3 fF on the previous drawing, where the tail track ran between the inputs and pulled them down as the amplifier fired (`doc/failures/core-layout-input-tail-coupling.md`). With this core in the macro benches (`signoff sim signoff/bhatrimsense.toml BENCH --corner C`, sa_core listed with its layout, one run each, with the output latch's earlier 1.2 um PMOS on the amplifier outputs) the access time at ss_cold was 24.87 to 28.45 ns, within the specification's 40 ns and the 36 ns we aim at, but the read energy at tt was 0.464 pJ against 0.4 pJ, the trim step at tt 1.5 to 2.1 mV a code, and the offset bench at ss_cold stopped in the trim search on one of two samples. The earlier drawings did worse (`doc/failures/core-layout-internal-node-wiring.md`). The macro configuration therefore still simulates the core's schematic, and every macro figure above comes from the schematic. Getting the internal nodes near 10 fF needs each amplifier's own devices beside its centroid halves, which changes the plan's placement of the core.

![sa_core layout](doc/sa_core_layout.png)

## Tools

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason. Python 3.11 runs the benches, the layout script (with the klayout module) and the unit tests (pytest); `make` installs klayout and pytest from PyPI where they are missing, and `make sweep` installs matplotlib for the plots.

## Commands

The main job, the checkerboard and the inverse checkerboard written and read back by the whole macro at the typical corner, two ngspice runs side by side of about 16.5 CPU minutes each:

    make checkerboard

The tests, which CI runs: generated files checked against their generators, the unit tests, the kit-rule script on the drawn core, then `signoff run` on every configuration in `signoff/`:

    make ci

Outside CI, `make history` measures the untrimmed offset after Q held 1 and after it held 0 (on 10 dies of the schematic the two differ by at most 0.08 mV at tt and by up to 1.5 mV at ss_cold), and `make crossings` runs the shortest benches at the crossings of the specification's ranges (results in `doc/crossings.md`). `make hold` walks the inputs toward the CLK fall and `make setup-time` walks them past the CLK rise (see the port timing), and `make trim-sweep` measures the trim step of codes 0 and plus and minus 8 at the four process corners against the same die at 25 C and 0.6 V (10 dies each) and the worst trimmed offset at each corner (20 dies). `make sweep` runs the datasheet's sweeps, each into a CSV file and a PNG plot in `doc/` that name the commands behind them: standby leakage at 85 C, read failure against bitline split from the model, offset spread against VDD minus VPRE from the model and from transistors, and the trim step and worst trimmed offset at each corner (about 110 CPU-minutes in all). `make lock` refreshes the project's copy of the locked rows from the shared lock.

## Repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block: bitcell, row_decoder, precharge, column_mux, write_driver, sense_amp, sa_core, output_latch, control |
| `layout/` | the klayout.db script that draws sa_core, its PNG, and our LU.b and wide-metal rule script |
| `macro/` | the macro top (hand-written) and the 16 by 16 array, typed out by `make_array.py` |
| `design/design.spice` | DVPRE, input pair and alpha, CLK phases, nominal trim step |
| `trim/` | the production-trim routine |
| `model/` | the offset model: device spread and slope bench, sensitivity bench, noise estimate and the equations |
| `sweeps/` | the datasheet's sweeps, run by `make sweep` |
| `benches/` | the offset, column, core offset, model, yield and VPRE sweep benches (Python around ngspice), and the whole-macro decks typed out by `make_decks.py` |
| `signoff/` | the sign-off configurations of the macro and of the drawn core, the copies of the locked rows, the list of open items |
| `tests/` | unit tests of the trim routine, the bench code, the offset model and the kit-rule script; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet with its sweep tables and plots, the design review table, the crossings run, the layout picture and the design failures met so far |
