# Output latch slow from decision to Q at ss_cold

The access bench at ss_cold (schematic) gave 39.13 ns from wordline rise to Q at half supply, against the specification's 40 ns. The read that drove Q low was the slow one: about 17 ns passed between the amplifier's decision and Q, against 33 ns in all for the read that drove Q high.

## Cause

A read of 0 crossed three stages after the isolation inverter. outp_b pulled q_i down through a 0.3 um NMOS against the latch's PMOS stack, q_b then rose through two series PMOS, and only then did the output inverter pull Q down. At 0.55 V and 0 C each of these took several ns.

## Fix

Q is now NOR(q_b, outp_b) instead of the inverse of q_b. A read of 0 pulls Q down straight from outp_b, without waiting for the latch to flip, and a read of 1 still sets Q through q_b. In the hold state both isolation inverters give 0, so Q is the inverse of q_b as before, and the latch keeps its hold state through the amplifier reset. A dummy NOR(q_i, outn_b) on the other side keeps q_b, q_i, outp_b and outn_b loaded alike, and the isolation inverters, which are all the amplifier outputs see, are unchanged. The latch's set and reset NMOS are 0.6 um (were 0.3 um).

With the wordline changes of the same step, the access bench at ss_cold gives the figures below (`signoff sim signoff/bhatrimsense.toml access --corner ss_cold`, schematic).

| Read | Before | After |
|---|---|---|
| Q rising, wordline rise to Q | 32.92 ns | 29.45 ns |
| Q falling, wordline rise to Q | 39.13 ns | 24.30 ns |
| split at SAE_INT | 53.5 mV | 39.1 mV |

The read of 1 is now the slower one, about 18 ns from the amplifier output crossing VDD/2 to Q, of which about 6 ns is the isolation inverter.

## One stage from the decision

The read of 1 still crossed the latch. At ss_cold (`signoff sim signoff/bhatrimsense.toml access --corner ss_cold`, schematic, with the nodes of amplifier 0 written out by wrdata) outn crossed VDD/2 12.2 ns after the wordline, outn_b 6.2 ns later, q_b 6.6 ns after that and Q 4.5 ns after q_b, so 17.3 of the 29.45 ns were spent in the latch. On the extracted core the same path took 18.7 ns from outn at 0.1 V to Q.

Q is now NOT(outp_b + q_b*outn). The amplifier's outn drives a 1.2 um PMOS in parallel with the q_b PMOS, under the outp_b PMOS, so a read of 1 raises Q one stage after the decision, and a read of 0 still pulls Q down from outp_b. In the hold state outn is high and outp_b low, so Q is the inverse of q_b as before. The dummy gate on the other side takes outp, so both amplifier outputs see the same load. The latch flip is no longer on either path to Q, so its series PMOS are 1 um (were 2 um), which lightens outp_b and outn_b. The isolation PMOS is 1.2 um (was 0.6 um) and the read-of-0 NMOS 1.2 um (was 0.6 um).

| Run (schematic unless stated) | Before | After |
|---|---|---|
| `signoff sim signoff/bhatrimsense.toml access --corner ss_cold`, read of 1 | 29.45 ns | 16.85 ns |
| the same, read of 0 | 24.30 ns | 19.38 ns |
| `... access --corner ff_hot`, access time | | 3.48 ns |
| `... energy --corner tt` | 0.374 pJ | 0.378 pJ |
| `... wordline --corner ss_cold` and `--corner ff_hot` | 1 pulse | 1 pulse |
| `... offset --corner ss_cold --samples 2`, CPU-s per sample | 24.1, 28.2 | 24.9, 27.0 |
| `signoff sim signoff/sa_core.toml core_offset --corner tt`, extracted core, 50 samples | 3.27 mV sigma, -0.42 mV mean | 3.32 mV sigma, -0.43 mV mean |
| `... checkerboard --corner ss_cold --at inverse=0` | 0 bit errors, 50.12 mV, 1007 CPU-s | 0 bit errors, 50.12 mV, 966 CPU-s |
| access at ss_cold with the drawn core listed by its layout (extracted) | 39.85 to 49.15 ns | 31.87 to 39.37 ns |
| energy at tt, the same | 0.462 pJ | 0.467 pJ |

Two intermediate sizings were run at ss_cold for the read of 0: the 1.2 um isolation PMOS alone gave 21.11 ns and the 1.2 um NMOS alone 23.23 ns. At ff_hot the wrdata of amplifier 0 shows Q held within 13 mV of ground through a read of 0 after a 0, although the losing output dips to 0.44 V, so the outn PMOS does not glitch Q there.

## Load on the amplifier outputs

In the CI run on commit 80866d5 the worst offset after trim at ff_hot rose to 7.17 mV (22 of 160 amplifiers over 4 mV), from 6.42 mV (14) in the CI run on commit edf8e3e. The output latch was the only circuit of the read slice that changed between the two, and it had added 1.8 um of PMOS gate to each amplifier output (the isolation PMOS from 0.6 to 1.2 um, and the outn PMOS of the output driver or its dummy). We did not separate how the load acts on the trim. The runs below only show that a lighter load on the outputs lowers the worst trimmed offset at ff_hot, although the median step there grows.

The isolation PMOS, the outn PMOS of the output driver and the outp PMOS of its dummy are now 0.6 um. One run of each bench on the schematic, against the CI run on commit 80866d5:

| Run | 1.2 um | 0.6 um |
|---|---|---|
| `signoff sim signoff/bhatrimsense.toml offset --corner ff_hot --samples 40`, worst after trim | 7.17 mV, 22 of 160 over 4 mV | 6.77 mV, 15 of 160 over 4 mV |
| the same, median trim step | 6.03 mV a code | 6.55 mV a code |
| `... access --corner ss_cold` | 19.38 ns | 22.38 ns |
| `... energy --corner tt` | 0.378 pJ | 0.375 pJ |

The CI run on commit 0d86e01 gave the same 6.77 mV at ff_hot (15 of 160 over 4 mV) and 5.16 mV at ss_cold, where the 1.2 um PMOS had given 3.97 mV, so the worst over all corners fell from 7.17 to 6.77 mV. The 3 ns of access time buy 0.4 mV under the 8 mV limit of the main figure at its worst corner.
