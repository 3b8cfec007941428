# Centroid tracks without a symmetric stack gave the core a systematic offset

Two intermediate drawings of the compact core failed on the extracted core alone (core_offset bench, tt):

- With only xp and xn kept as a matched pair on the centroid tier, the tracks of inp, inn and the tail were packed as ordinary nets. inp0 then ran beside tail0 over the whole span of amplifier 0, and the extraction gave inp0 13.0 fF to the tail against a few fF on inn0. Amplifier 0 decided the same way at +40 mV and at -40 mV, so the offset search stopped out of range on every sample (`signoff run signoff/sa_core.toml`, 50 samples).
- With the inputs back in the stack but no VSS track at its ends, xn of one amplifier faced xp of the next amplifier's stack over the whole span. The mean offset before trim rose to 3.44 mV against the 3 mV limit (`signoff sim signoff/sa_core.toml core_offset --corner tt --samples 6`, extracted).

Cause: both nets of a pair must see the same neighbours. The tail and the internal nodes of the other amplifiers move by hundreds of mV as the core fires, so unequal coupling to them acts as an input offset, through kickback on the inputs or as unequal load on the internal nodes.

Fix: on the centroid tier each amplifier's tracks form one stack, symmetric about its middle, over the hull of its nets: a VSS shield, xp, inp, the tail, inn, xn and a second shield, with an empty row inside each shield and on either side of the inputs. The tail then couples equally into both inputs, and each internal node sees only its own partner and a shield. In the body the pairs whose p and n terminals lie on either side of the lane share one track row as mirror images, and outp and outn keep a stack of their own. With these changes the mean offset before trim was 0.69 mV and the sigma 3.28 mV, and -0.13 mV and 2.80 mV once the trim units were resized (`signoff run signoff/sa_core.toml`, tt, 50 samples, extracted).
