# bhatrimsense

bhatrimsense is a 64-word by 4-bit SRAM hard macro (16 by 16 six-transistor cells) in IHP SG13G2, built from sg13_lv MOS only. It holds data for an always-on accelerator in near-threshold retention, from 0.55 to 0.66 V over 0 to 85 C. Its main figure is the trimmed offset of its sense amplifiers. Each bit is read by a StrongARM latch whose inputs are precharged to VPRE, 80 mV below VDD, with an input pair sized against its enable tail, and each amplifier is trimmed by a sign bit and four binary-weighted MOS-gate capacitors set from static pins. The trim code is found once, at 25 C and 0.6 V, by a production routine that forces a differential through test pins.

This is a first cut: every block is a hand-written transistor netlist, simulated as a schematic with estimated wire loads. Nothing is drawn yet.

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

RESULTS_TABLE

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.55 to 0.66 V |
| VPRE | analog input | precharge level of bitlines and amplifier inputs, VDD minus 80 mV |
| CLK | input | high is the access phase, low is precharge |
| CE, WE | input | chip enable, write enable |
| A5..A0 | input | A5..A2 select the row, A1..A0 the column of each bit |
| D3..D0 | input | write data |
| SAE | input | sense enable, placed by the system once 30 mV stand on the amplifier inputs |
| Q3..Q0 | output | read data, held until the next read |
| TRIMn_4..TRIMn_0 (n = 0 to 3) | static input | trim code of amplifier n: bit 4 is the sign, bits 3 to 0 the magnitude |
| TM | static input | test mode |
| TPn, TNn (n = 0 to 3) | analog input | differential forced onto amplifier n in test mode |

There are no input registers. A, D, WE and CE must be stable from before CLK rises until the wordline, WDEN and SAE_INT are low again after CLK falls. Every testbench moves them in the middle of the low phase.

## Operation

In a read, CLK rises and the control block releases the precharge (PRE_N high). WLEN follows PRE_N, so no wordline opens onto a bitline that is still precharging. The cell splits its pair, and the split reaches the amplifier inputs through the column mux. SAE then raises SAE_INT, which fires the four amplifiers and ends WLEN, so the split stops growing while the amplifiers decide. An identical inverter on each amplifier output feeds a NOR SR latch, which holds Q through the amplifier reset, the precharge and later writes. When CLK falls, PRE_N falls only after WLEN and WDEN are low. In a write, SAE_INT is held low and WDEN pulls the bitline chosen by D to ground through the mux.

In test mode (TM high) the wordlines and all precharge are held off, the mux of the column chosen by A1..A0 stays on, and TPn and TNn drive amplifier n's inputs through gates sized as the mux gates. The amplifier then sees the input load, kickback path, output load and SAE_INT buffer of a read.

### Production trim

The routine in `trim/` runs at 25 C and 0.6 V and searches all four amplifiers in the same transients. It bisects each amplifier's untrimmed offset through TPn and TNn, places a first code from the nominal step, measures the residual there, and then measures the codes on either side of the flip point that this residual implies. The code with the smallest residual wins, and a tie goes to the code of smaller magnitude. The routine writes the trim table (amplifier, code, sign and magnitude bits, residual, untrimmed offset). An ngspice log that is missing, garbled, reports an error or leaves an amplifier undecided stops it.

## Design choices

`design/design.spice` holds DVPRE, the input pair size and alpha = WIN/WEN with their reasons. DVPRE is 80 mV, under the ss_cold ceiling of about 90 mV set by the PMOS threshold, because the mux and precharge conduct with VSG = VPRE only. Alpha is 2, since at 8 the latch did not regenerate at ss_cold (see `doc/failures/`). The precharge is sized for a 100 ns CLK-low phase at ss_cold.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason. Python 3.11 and pytest run the unit tests.

## Commands

The main job, the checkerboard written and read back by the whole macro at the typical corner:

    make checkerboard

The tests, which CI runs: generated files checked against their generators, the unit tests, then `signoff run` on every configuration in `signoff/`:

    make ci

`make lock` refreshes the project's copy of the locked rows from the shared lock.

## Repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block: bitcell, row_decoder, precharge, column_mux, write_driver, sense_amp, sa_core, output_latch, control |
| `macro/` | the macro top (hand-written) and the 16 by 16 array, typed out by `make_array.py` |
| `design/design.spice` | DVPRE, input pair and alpha, CLK phases, nominal trim step |
| `trim/` | the production-trim routine |
| `benches/` | the offset and column benches (Python around ngspice), and the whole-macro decks typed out by `make_decks.py` |
| `signoff/` | the sign-off configuration, the copy of the locked rows, the list of open items |
| `tests/` | unit tests of the trim routine and the bench code; inputs in `tests/cases/` |
| `doc/` | the design review table and the design failures met so far |
