# Crossings of the specification's ranges

The corners of the sign-off pair slow process with cold and low supply, and fast process with hot and high supply. The specification's ranges also allow the other pairings, so we ran each block's shortest benches once at four crossings, outside CI:

- ss_cold at 0.66 V: slow devices with the most overdrive
- ff_hot at 0.55 V: fast, leaky devices at the least supply
- ss_cold with the wire loads of ff_hot (wire = 0.9)
- ff_hot with the wire loads of ss_cold (wire = 1.1)

The runs were made by `make crossings` on commit edf8e3e, which loops over the crossings with `signoff sim signoff/bhatrimsense.toml BENCH --corner C --at X` (access and wordline, one run each), the same with `--samples 2` for offset and column, and `signoff sim signoff/sa_core.toml core_offset --corner C --at X --samples 2`. The macro benches simulate the schematic and core_offset the extracted core. Two samples show that a bench runs and where its figures sit, not a distribution.

## Results

| Crossing | Bench | Figures | Rows |
|---|---|---|---|
| ss_cold, 0.66 V | access | access 7.61 to 8.61 ns, split at SAE_INT 87.9 mV, SAE 6.6 ns after CLK, wordline open 1.8 ns after SAE_INT | access_time, access_split met |
| ss_cold, 0.66 V | wordline | 1 pulse | wlen_single_pulse met |
| ss_cold, 0.66 V | offset | untrimmed -1.81 to 3.19 mV, codes -1 to 2, trimmed 0.14 to 1.84 mV, step 1.95 to 3.05 mV a code | offset rows met |
| ss_cold, 0.66 V | column | 0 read errors, split 29.23 to 30.03 mV | critical_column met |
| ss_cold, 0.66 V | core_offset | untrimmed -1.09 to 4.22 mV | core rows met |
| ff_hot, 0.55 V | access | access 5.11 to 5.33 ns, split at SAE_INT 211.7 to 219.5 mV, SAE 4.0 ns after CLK, wordline open 0.9 ns after SAE_INT | access_time, access_split met |
| ff_hot, 0.55 V | wordline | 1 pulse | wlen_single_pulse met |
| ff_hot, 0.55 V | offset | untrimmed -3.81 to 1.81 mV, codes -1 to 1, trimmed 0.02 to 2.31 mV, step 5.05 to 5.27 mV a code | offset rows met |
| ff_hot, 0.55 V | column | 0 read errors, split 29.25 to 30.43 mV | critical_column met |
| ff_hot, 0.55 V | core_offset | untrimmed -1.72 to 2.66 mV | core rows met |
| ss_cold, wire 0.9 | access, wordline | not run, see below | |
| ss_cold, wire 0.9 | offset | untrimmed -1.81 to 3.19 mV, codes -1 to 2, trimmed 0.22 to 2.97 mV, step 0.80 to 1.70 mV a code | offset rows met |
| ss_cold, wire 0.9 | column | 0 read errors, split 29.80 to 30.17 mV | critical_column met |
| ss_cold, wire 0.9 | core_offset | untrimmed -1.09 to 5.16 mV | core rows met |
| ff_hot, wire 1.1 | access, wordline | not run, see below | |
| ff_hot, wire 1.1 | offset | untrimmed -3.94 to 1.06 mV, codes -1 to 1, trimmed 0.73 to 3.02 mV, step 6.55 to 7.70 mV a code | offset rows met |
| ff_hot, wire 1.1 | column | 0 read errors, split 29.60 to 30.77 mV | critical_column met |
| ff_hot, wire 1.1 | core_offset | untrimmed -2.03 to 2.66 mV | core rows met |

Nothing that ran failed. Three things stand out:

- At ff_hot and 0.55 V the access bench's placement of SAE does not hold the split near 30 mV. The split on the amplifier inputs passes 30 mV and is above 200 mV by the time SAE_INT crosses half supply, and both inputs have fallen to about 0.25 V, 220 mV below VPRE. The row is a lower bound on the split, so it is met, but the access time at this crossing is not measured at the earliest sense enable. A bench that places SAE on a faster clock is needed before this crossing can say more about access.
- The trim step follows the supply as well as the process: 1.95 to 3.05 mV a code at ss_cold and 0.66 V against about 1.1 mV at 0.55 V, and 5.05 to 5.27 mV at ff_hot and 0.55 V against about 7 mV at 0.66 V. The residuals stayed under 3.1 mV on these samples.
- At ff_hot the wire loads of ss_cold moved the residuals of the same two dies (against the CI run on the same commit) by at most 0.52 mV. The per-amplifier figures of the ss_cold wire crossing were not kept, since each `signoff sim` run empties its folder; its residuals span 0.22 to 2.97 mV against 0.16 to 3.16 mV on those dies in CI.

## Not run

`signoff sim` refused the access and wordline benches at the two wire crossings with 'the deck of bench access never uses {wire}, which this row or its corners set'. The wire loads of these decks sit in the cell netlists that signoff supplies (for example the bitcell's wire share), not in the deck's own text, so the deck never names the parameter. These four runs stand open as `crossings` in `signoff/pending`.
