# Drawn core too heavily wired for the macro benches

With the drawn core listed in the macro configuration, so that every bench simulated its extraction, one run of each bench at one corner (`signoff sim signoff/bhatrimsense.toml BENCH --corner C`, two samples for the mismatch benches) gave:

| Bench, corner | Extracted core | Schematic core |
|---|---|---|
| offset, tt | trim step 0.77 to 1.48 mV a code | 3.5 mV a code |
| offset and column, ss_cold | the trim search ran out of range at code 15 on every sample | all 40 samples trimmed, worst 5.85 mV |
| energy, tt | 0.573 pJ a read | 0.374 pJ |
| access, ss_cold | the deck's measures found nothing (not looked into) | 29.45 ns |

Cause: the extraction puts 44 to 50 fF of wire on each internal node (xp, xn), more than the roughly 30 fF of devices there, and 138 fF on SAE_INT against the 10 fF the control's wire estimate and driver were sized for. Wire capacitance is linear and adds to the fixed bank, so one trim unit changes the node by a much smaller fraction, and at 0.55 V and 0 C fifteen steps no longer cover the offset. Every read also swings the internal nodes and SAE_INT fully, which is where the extra energy goes. The core is drawn as device rows joined by one horizontal track per net, so each internal node runs the width of its tier.

Fix: none yet. The macro benches keep the core's schematic, the drawn core is signed off alone (`signoff/sa_core.toml`), and the item stands in `signoff/pending`. The next drawing must place each amplifier's devices around its own internal nodes so that xp and xn stay within a few fF, and route SAE_INT as a short spine; the trim units and the SAE_INT driver are sized again on that extraction.
