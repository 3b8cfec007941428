# Tail coupling into the inputs slowed the drawn core

The drawn core keeps the floorplan of 'Drawn core too heavily wired for the macro benches' (the halves in the order A B C D D C B A on a centroid tier with two NMOS rows, whole bodies above and below, the decode on the outer tiers). Its track stacks were changed after we found that the wire coupling between each input and its amplifier's tail, not the wire on the internal nodes, held most of the access time. The core is now 101.02 by 127.28 um (12,858 um2).

## Cause

On the last drawing the extraction gave 13.3 fF between inp0 and the tail of amplifier 0 and 5.4 fF between inp0 and xp0. The tail falls by about 0.4 V as the amplifier fires and xp by the full supply, so both couplings pull the input down just as it should drive the pair, and the mux and bitline behind the input cannot restore it within the decision. Changing the spacing of one at a time showed three sources:

- On the centroid tier the tail track lay between the two input tracks with no row between them, over the whole span of the stack.
- In each input half the gate stub ran up beside the stub of its own source (the tail) at 0.5 um, across the whole centroid channel.
- In the bodies the row shared by xp and xn lay next to the row shared by inp and inn.

The remaining 4 fF from input to tail and 3.2 fF from input to xp changed by less than 0.4 fF when the gate stubs were moved 3 um out, so we take them to be the devices' own geometry.

## Fix

- The centroid stack is now shield, inp, two empty rows, xp, empty, tail, empty, xn, two empty rows, inn, shield. The inputs take the rows next to the shields and the tail sits between the internal nodes, which fall with it.
- The gate stub of every input half is moved 0.6 um further from its source strip (`INPUT_GATE_OFFSET`), which widens each centroid slot by 0.6 um.
- In a body the xp and xn row keeps an empty row above it, and the SAE_INT track keeps an empty row on either side, because it ran beside VDD and tm_n over the whole tier.

## Extracted wire

Sum of every capacitor on the net, from `signoff extract signoff/sa_core.toml sa_core` (capacitance only). The last column gives the range on the last drawing.

| Net | Amplifier 0 | Amplifier 1 | Amplifier 2 | Amplifier 3 | Last drawing |
|---|---|---|---|---|---|
| xp | 24.65 fF | 23.87 fF | 23.28 fF | 21.55 fF | 22.43 to 25.31 fF |
| xn | 24.69 fF | 23.87 fF | 23.23 fF | 21.70 fF | 22.55 to 25.36 fF |
| outp | 10.14 fF | 10.30 fF | 9.92 fF | 10.08 fF | 9.20 to 9.41 fF |
| outn | 10.11 fF | 10.34 fF | 9.91 fF | 10.09 fF | 9.22 to 9.41 fF |
| tail | 26.25 fF | 23.00 fF | 19.84 fF | 16.58 fF | 26.49 to 37.21 fF |

SAE_INT carries 55.78 fF (was 62.88 fF) and the whole core 1,240 fF (was 1,230 fF). Of amplifier 0's input, 3.97 fF now goes to the tail (was 13.3 fF) and 3.22 fF to xp (was 5.4 fF), and xp has 4.10 fF to the tail (was 1.33 fF). The input now has 12.4 fF to VSS, mostly from the shield beside it, which only loads the mux node. The wire on the internal nodes is 0.4 to 0.9 fF lower than before, far from the 10 fF aimed at, and SAE_INT stays above the 40 fF that the control was sized for.

`signoff run signoff/sa_core.toml` passes DRC, LVS, both planted faults and the rows on the core alone (offset sigma 2.67 mV, mean -1.36 mV, tt, 50 samples, extracted). The last drawing gave 3.27 mV and -0.42 mV. `make kit-rules` reports no violation.

## In the macro

With the drawn core listed in the macro configuration, one run of each bench gave the figures below (other blocks schematic, extracted core).

| Run | Figure | Target |
|---|---|---|
| `signoff sim signoff/bhatrimsense.toml access --corner ss_cold` | access time 31.94 to 38.05 ns, split at SAE_INT 43.2 to 47.9 mV | at most 40 ns, at least 30 mV |
| `signoff sim signoff/bhatrimsense.toml energy --corner tt` | 0.459 pJ a read | at most 0.4 pJ |
| `signoff sim signoff/bhatrimsense.toml offset --corner tt --samples 2` | trim step 1.48 to 2.11 mV a code, codes -2 to 3, trimmed offset 0.04 to 0.96 mV | about 3 mV a code |
| the same at `--corner ss_cold` | sample 2 codes -15 to 8, trimmed 0.31 to 4.69 mV, step at the corner 0.38 to 0.72 mV a code, and sample 1 stopped in the trim search | trimmed offset under 8 mV |
| `signoff sim signoff/bhatrimsense.toml column --corner ss_cold --samples 2` | no read error on either sample (codes 15 and 0, split 29.5 to 30.2 mV) | no read error |

With the output latch that raises Q straight from the amplifier output (note 'Output latch slow from decision to Q at ss_cold', section 'One stage from the decision'), the same drawing in the macro gave an access time of 24.87 to 28.45 ns at ss_cold (split 43.2 to 48.0 mV) and 0.464 pJ a read at tt (`signoff sim signoff/bhatrimsense.toml access --corner ss_cold` and `energy --corner tt`, extracted core), so the access time now meets the 36 ns aimed at. The read energy and the trim search at ss_cold (below) still keep the core's schematic in the macro.

The access time on the intermediate stacks, each from one run of the access bench at ss_cold, shows where the time went.

| Drawing | Access time |
|---|---|
| last drawing | 39.85 to 49.15 ns |
| empty rows beside SAE_INT in the bodies | 39.67 to 48.96 ns |
| and an empty row beside xp and xn in the bodies | 37.56 to 46.22 ns |
| and a second empty row between xp and inp on the centroid tier | 37.21 to 45.59 ns |
| and an empty row on either side of the tail | 35.62 to 43.12 ns |
| and the input gate stubs 0.6 um further out | 33.64 to 40.94 ns |
| the same with 1.2 um | 33.21 to 40.84 ns |
| inputs on the outer rows, tail between xp and xn | 32.35 to 38.96 ns |
| the same with the tail next to xp and xn | 32.48 to 38.98 ns |
| inputs on the outer rows next to the shields (this drawing) | 31.94 to 38.05 ns |

The tail next to xp and xn put 24.7 to 29.3 fF on the internal nodes for no gain, so that variant was dropped. The gate stubs were kept at 0.6 um, since 1.2 um added 0.5 fF to every internal node and 4 fF to SAE_INT.

## Where the access time goes

The access deck was run once more by hand with `wrdata` of the nodes of amplifiers 1 and 3 (ss_cold, the read of row 1, which is the slowest). Times are from the wordline crossing VDD/2.

| Event | Amplifier 1 | Amplifier 3 |
|---|---|---|
| SAE_INT crosses VDD/2 | 8.97 ns | 8.97 ns |
| xp falls through 0.45 V, 0.3 V, 0.1 V | 14.0, 15.9, 20.7 ns | 13.7, 15.4, 19.0 ns |
| outp and outn part by 50 mV, 275 mV | 18.9, 23.3 ns | 18.0, 21.8 ns |
| outn falls below 0.1 V | 24.4 ns | 22.7 ns |
| Q crosses VDD/2 | 40.94 ns | 38.83 ns |

That run was made on the drawing with the 0.6 um gate offset and the tail still between the inputs (33.64 to 40.94 ns). From SAE_INT to a 50 mV split of the outputs now takes 9.9 ns (was 13 ns), and the output latch still takes 16.5 ns from outn at 0.1 V to Q. The inputs fall from 0.48 V to about 0.38 V and 0.28 V within 6 ns of sense enable, so the kickback onto the inputs is still large.

## Trim search at ss_cold

The offset bench stopped in the trim search at the trim point of the ss die (25 C, 0.6 V), not at the corner. On sample 1, amplifier 2 flipped at -6.6 mV with code 0 and at -5.7 mV with code -2, and with code -15 it still decided 1 at -3.94 mV, so fifteen codes moved it by less than 2.7 mV and the residual lay outside the window that the first step gave (read from the comparison logs of that run). On the drawing with the tail between the inputs, amplifier 0 of the same die moved by 0.2 mV for code 1 and by more than 7 mV for code 15. The last drawing, rerun with its layout, stopped on sample 1 as well (amplifier 1, codes 1, 6, 15 and 6). At the trim point of the ss die the step is a fraction of a mV a code and far from linear in the code.

## Two-dimensional array

An array of two columns by four rows, A B / C D / D C / B A between end dummies, was drawn first, with one NMOS row under each row's channel and Metal5 lines between the two rows of each amplifier. It needs four dummies instead of two. Its extraction (capacitance only, `signoff extract`) did not beat the one-row tier, so it was dropped.

| Array variant | xp | SAE_INT |
|---|---|---|
| bodies side by side above and below | 27.7 to 30.0 fF | 62.3 fF |
| one body a tier, each body's lane over its amplifier's row | 25.7 to 28.7 fF | 80.3 fF |
| the same with the lines spread and SAE_INT kept 2.5 um from other lines | 25.5 to 28.7 fF | 88.0 fF |

The bodies are 43.6 um wide, because the fourteen NMOS devices of a body sit in one row, so the lanes lie far from the array, and every amplifier still crosses the array in one of its rows. Four rows, each a tier with its own ties and channel, make the array about 70 um tall, and the line from the top row to the bottom row was the largest single part of xp. About 38 um of each internal node's wire lies in its own body, whatever the placement of the halves.

## Still open

- The internal nodes carry 21.6 to 24.7 fF of wire against about 10 fF, and the trim step at tt is 1.5 to 2.1 mV a code against 2.5 to 4.
- The read energy is 0.459 pJ against 0.4 pJ (0.464 pJ with the faster output latch).
- The trim search at the trim point of the ss die does not converge on every sample, so the offset bench at ss_cold stopped on one of its two samples.
