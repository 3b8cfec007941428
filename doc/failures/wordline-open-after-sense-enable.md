# Wordline open long after sense enable

At ss_cold (schematic, access bench with its waveforms written out) the selected wordline fell 16 ns after SAE_INT crossed VDD/2. The bitline and the amplifier input kept discharging while the amplifier decided, which costs energy and lets the split grow past what SAE_INT was placed for.

## Cause

SAE_INT ends WLEN through sae_n, and from there three stages lie between SAE_INT and the wordline, each about 5 ns at 0.55 V and 0 C: the 3 um WLEN pull-down discharging sixteen row PMOS gates, four NMOS gates and 20 fF of wire, each row's 1 um WLEN PMOS charging wl_n (a 4 um and a 1.2 um gate), and the 1.2 um driver NMOS discharging the wordline.

## Fix

The WLEN pull-down is 8 um (two fingers), the sae_n PMOS into wlen_n 4 um, each row's WLEN PMOS 2.5 um and the wordline driver's NMOS 4 um. The access bench prints the time from SAE_INT to the wordline falling through VDD/2 (wordline_open_after_enable_ns), which is now 7.7 ns at ss_cold (`signoff sim signoff/bhatrimsense.toml access --corner ss_cold`): 2.6 ns to WLEN, 3.0 ns to wl_n and 2.1 ns to the wordline, each stage near threshold. A wordline closed within 2 or 3 ns would need one of these stages taken out of the path, for example a pull-up on wl_n driven from SAE_INT itself. The larger row PMOS load WLEN more than twice as much, so the wordline now rises 35.6 ns after CLK at ss_cold (was 30.1 ns) and the access bench places SAE 26.2 ns after CLK (was 23.5 ns). Access time is counted from the wordline rise. The energy bench at tt gave 0.377 pJ for a read after a read (was 0.345 pJ), which also holds the output latch change and SAE placed for a 46 mV split rather than 37 mV.


## A wordline-off line from sae_n (tried, not kept)

A stage was taken out of the path with a line of its own, WLOFF, the NAND of sae_n and the control's sensed latch (so it stays high for the rest of the access when SAE falls early). It turned off one PMOS header shared by the sixteen wordline drivers and drove a pull-down NMOS on each wordline. Each variant was run once with `signoff sim signoff/bhatrimsense.toml access --corner ss_cold` and `energy --corner tt` (schematic, with the output latch that raises Q straight from the amplifier output; without the line the same runs gave 7.7 ns, 19.38 ns and 0.378 pJ).

| Variant | Wordline open after SAE_INT, ss_cold | Access time, ss_cold | Read energy, tt |
|---|---|---|---|
| 8 um header, 2 um row pull-downs, 8 um WLOFF PMOS | 4.78 ns | 19.94 ns | 0.404 pJ |
| 6 um header, 0.6 um pull-downs, 4 um WLOFF PMOS, WLEN fall path cut to 2 um and 1 um | 15.39 ns | 20.82 ns | 0.388 pJ |
| 6 um header, 2 um pull-downs, 6 um WLOFF PMOS, the same WLEN fall path | 5.09 ns | 21.04 ns | 0.402 pJ |

The waveforms of the first variant (wrdata of sae_n, SAE_INT, WLOFF, the header's supply node, wl_n and the wordline) show why it stops near 5 ns. WLOFF hangs on sae_n beside SAE_INT and rises with it, about 5 ns from 10 to 90 percent, and the row pull-down only conducts once WLOFF passes the NMOS threshold of about 0.45 V at 0.55 V and 0 C, 2 ns after SAE_INT crosses VDD/2. The pull-down must then take the charge of the wordline and of the header's supply node, which holds the source junctions of sixteen 4 um driver PMOS, through the still-open driver PMOS; that took another 2.8 ns. The line itself switches about 60 fF in every read (the 20 fF wire up the decoder, the header gate and sixteen pull-down gates), which cost 14 to 26 fJ net of the 9 fJ that the shorter bitline swing saved from VPRE, so both variants that closed the wordline within about 5 ns missed the 0.4 pJ read energy. The line was taken out again, and the item stays open in `signoff/pending` as `wordline-fall`. A wordline within 2 or 3 ns of SAE_INT needs a faster sae_n (its stack of three NMOS drives about 23 um of gate) as well as the line, and energy saved elsewhere to pay for the line.
