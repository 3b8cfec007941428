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
