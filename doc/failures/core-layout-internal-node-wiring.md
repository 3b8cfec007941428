# Drawn core too heavily wired for the macro benches

With the first three-tier drawing listed in the macro configuration, so that every bench simulated its extraction, one run of each bench at one corner (`signoff sim signoff/bhatrimsense.toml BENCH --corner C`, two samples for the mismatch benches) gave:

| Bench, corner | Extracted core | Schematic core |
|---|---|---|
| offset, tt | trim step 0.77 to 1.48 mV a code | 3.5 mV a code |
| offset and column, ss_cold | the trim search ran out of range at code 15 on every sample | all 40 samples trimmed, worst 5.85 mV |
| energy, tt | 0.573 pJ a read | 0.374 pJ |
| access, ss_cold | the deck's measures found nothing (not looked into) | 29.45 ns |

Cause: the extraction puts 44 to 50 fF of wire on each internal node (xp, xn), more than the roughly 30 fF of devices there, and 138 fF on SAE_INT against the 10 fF the control's wire estimate and driver were sized for. Wire capacitance is linear and adds to the fixed bank, so one trim unit changes the node by a much smaller fraction, and at 0.55 V and 0 C fifteen steps no longer cover the offset. Every read also swings the internal nodes and SAE_INT fully, which is where the extra energy goes.

## Five-tier drawing

The core was first redrawn in five tiers: the pair and tail halves of all four amplifiers on a centroid tier (A B C D D C B A between end dummies, one NMOS row, slots about 12 um wide), each amplifier's other devices whole in a body on the tier just above or below, and the trim decode on the outer tiers. It measured 94.12 by 115.97 um. Its extraction gave 28.6 to 30.7 fF on xp and xn and 80.4 fF on SAE_INT, and on it the access time was 47.9 to 56.2 ns at ss_cold, the read energy 0.484 pJ at tt and the trim step 0.32 to 1.49 mV a code at tt. On amplifier 0, xp ran about 95 um on Metal3, because the centroid track spanned all eight slots. A wider trim unit tried on that drawing (0.45 to 3.6 um units over a 0.6 um bank) raised the step at tt to 2.17 to 2.74 mV but left the ss_cold trim search outside its window and made access and energy worse, so the units were kept as on the schematic.

## Two-row centroid tier

The centroid tier now has an NMOS row under its channel and a second one over it, facing down, with substrate ties above the upper row. Each slot holds one input's half and the tail's half in the lower row and the other input's half in the upper row above it. The second half of each amplifier swaps the inputs between the rows and is the mirror image of the first in x, so the tier is symmetric with p and n exchanged and each internal node has one half in each row. A slot is 5.22 um wide (was about 12 um), so the eight slots take 41.8 um. The halves are drawn with one finger each, because the kit's PCell with two fingers of the same 2 um half is 3.06 um wide against 1.68 um with one, and would widen the slot. The shielded stacks of 'Centroid tracks without a symmetric stack gave the core a systematic offset' are kept, with the stacks of the two lower bodies' amplifiers in the lower rows and those of the upper bodies in the upper rows, which shortens the tier links. The end slots are widened to take the bodies' Metal5 lines (see 'Tier links of the bodies met the upper centroid row's Metal4 stubs'), so the centroid row is 64.3 um long. The core is 96.22 by 119.78 um (11,525 um2).

Extracted wire, from the netlist of `signoff run signoff/sa_core.toml` (capacitance only, the sum of every capacitor on the net):

| Net | Amplifier 0 | Amplifier 1 | Amplifier 2 | Amplifier 3 |
|---|---|---|---|---|
| xp | 25.31 fF | 24.52 fF | 23.99 fF | 22.43 fF |
| xn | 25.36 fF | 24.53 fF | 23.94 fF | 22.55 fF |
| outp | 9.20 fF | 9.33 fF | 9.24 fF | 9.41 fF |
| outn | 9.22 fF | 9.29 fF | 9.23 fF | 9.41 fF |

SAE_INT carries 62.88 fF and the whole core 1,230 fF (was 1,347 fF). The same sign-off run passes DRC, LVS, both planted faults (the trim bank fault as changed in 'Planted trim bank fault drove an amplifier out of the bench's range') and the rows on the core alone (offset sigma 3.27 mV, mean -0.42 mV, tt, 50 samples, extracted).

With this extraction in the macro benches, one run each gave:

| Run | Figure | Target | CPU |
|---|---|---|---|
| `signoff sim signoff/bhatrimsense.toml access --corner ss_cold` | access time 39.85 to 49.15 ns (amplifier 0 44.1 to 49.1 ns), split at SAE_INT 43.2 to 47.2 mV | at most 40 ns, at least 30 mV | 103 s |
| `signoff sim signoff/bhatrimsense.toml energy --corner tt` | 0.462 pJ a read | at most 0.4 pJ | 47 s |
| `signoff sim signoff/bhatrimsense.toml offset --corner tt --samples 2` | trim step 1.26 to 1.74 mV a code, codes -3 to 3, trimmed offset 0.04 to 0.81 mV | near 3 mV a code | 55 s |
| the same at `--corner ss_cold` | codes -5 to 6, trimmed offset 0.18 to 1.92 mV, trim step -0.01 to 0.99 mV a code, step ratio 0.62 to 0.73 | under 8 mV | 76 s |

All figures are on the extracted core. Against the five-tier drawing the access time fell by about 7 ns and the energy by 0.022 pJ, and the trim step at tt is about twice as large, but none of the three targets is met.

## Where the access time goes

The access deck was run again by hand with the same netlist and `wrdata` of the nodes of amplifier 0 (ss_cold, the read of row 1, extracted core). Times are from the wordline crossing VDD/2:

| Event | Time |
|---|---|
| SAE pin crosses VDD/2 | -8.0 ns |
| SAE_INT crosses VDD/2 | 9.4 ns |
| xp0 falls through 0.45 V, 0.25 V, 0.1 V | 15.0, 18.6, 26.4 ns |
| outp0 and outn0 part by 50 mV, 275 mV | 22.4, 28.7 ns |
| outn0 falls below 0.1 V | 30.4 ns |
| Q0 crosses VDD/2 | 49.1 ns |

SAE_INT takes 17.4 ns from the pin, the amplifier 13 ns from SAE_INT to a 50 mV split of its outputs, and the output latch 18.7 ns from outn0 at 0.1 V to Q. The losing internal node (xn0) only sinks to 0.42 V, and outp0 dips to 0.43 V before the latch restores it. The output latch's share is now the largest, and it does not depend on the core's wire. Note that amplifier 3, whose internal nodes carry 3 fF less, reads in 39.8 to 45.0 ns.

## Still open

The internal nodes carry about 2.3 times the 10 fF aimed at and SAE_INT 1.6 times the 40 fF. The wire of amplifier 0's xp is now 63 um of Metal3 (46 um on the centroid tier), 40 um of Metal2 and 19 um of Metal4 stubs and 19 um of Metal5, about 0.18 fF a um. SAE_INT runs 32 um on the centroid tier but 68 um on each body tier, from the reset gates of one body to those of the other. Two limits of this floorplan stand in the way:

- Amplifier A's halves sit at both ends of the centroid row, so its tracks span the row, and the row cannot be much shorter than eight slots of one input half and the tail.
- Each amplifier's stack (shields, empty rows, xp, inp, tail, inn, xn) takes 11 track rows, and the four stacks overlap over the whole row, so every internal node also runs stubs across a 23 um channel.

Two variants were extracted and dropped. A stack without the empty rows raised xp to 27.6 to 32.6 fF (the neighbours at 0.5 um couple more than the shorter stubs save), and two empty rows on either side of xp and xn gave 22.5 to 25.5 fF, no better, on a taller core. A Metal5 line of SAE_INT for each column of bodies, instead of one line and a track from one body to the other, gave 64.4 fF and coupled SAE_INT into one trim node of amplifier 1. We expect that reaching about 10 fF needs each amplifier's own devices beside its halves, which the order A B C D D C B A in one row does not allow for the outer amplifiers, so the plan's placement would have to be reconsidered. The output latch should be looked at for the access time in any case.

## Other attempts and the macro configuration

- On the five-tier drawing, the SAE_INT driver was widened from 4.2 and 2.8 um to 10 um (two fingers) and 5.6 um in a scratch copy. The access time at ss_cold went from 47.9 to 56.2 ns to 46.8 to 55.9 ns (`signoff sim signoff/bhatrimsense.toml access --corner ss_cold`, extracted core), so the driver was left as it is. The slow SAE_INT edge is not what holds the access time.
- On the five-tier drawing, the offset and column benches with the cycled comparisons of the note 'Offset and column benches over their CPU budget' stopped at ss_cold on both samples (`signoff sim signoff/bhatrimsense.toml offset --corner ss_cold --samples 2`, and the same for column, extracted core). On sample 1 amplifier 3 decided 1 at 0 mV and 0 at every input from -10 mV to +7.2 mV after that, although its outputs reset before every firing (wrdata of SAE_INT, outp3 and outn3 over the session). These decisions fit no single flip point, and the change came once the other amplifiers' codes were set. The bench code of the previous commit, run directly with the same header and netlist, trimmed that die but measured trim steps of -0.02 to 0.45 mV a code at the corner. The cause was not looked into further.
- On the present drawing the offset bench at tt printed the same untrimmed offset of amplifier 0 (0.312 mV) for two different dies (`signoff sim signoff/bhatrimsense.toml offset --corner tt --samples 2`, extracted core), which was not looked into either.

The macro configuration keeps the core's schematic until a drawing meets the access time and the read energy, and the item stands in `signoff/pending` (`sa_core-in-macro`).
