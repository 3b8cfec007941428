# Wordline open long after sense enable

At ss_cold (schematic, access bench with its waveforms written out) the selected wordline fell 16 ns after SAE_INT crossed VDD/2. The bitline and the amplifier input kept discharging while the amplifier decided, which costs energy and lets the split grow past what SAE_INT was placed for.

## Cause

SAE_INT ends WLEN through sae_n, and from there three stages lie between SAE_INT and the wordline, each about 5 ns at 0.55 V and 0 C: the 3 um WLEN pull-down discharging sixteen row PMOS gates, four NMOS gates and 20 fF of wire, each row's 1 um WLEN PMOS charging wl_n (a 4 um and a 1.2 um gate), and the 1.2 um driver NMOS discharging the wordline.

## Fix

The WLEN pull-down is 8 um (two fingers), the sae_n PMOS into wlen_n 4 um, each row's WLEN PMOS 2.5 um and the wordline driver's NMOS 4 um. The access bench prints the time from SAE_INT to the wordline falling through VDD/2 (wordline_open_after_enable_ns), which is now 7.7 ns at ss_cold (`signoff sim signoff/bhatrimsense.toml access --corner ss_cold`): 2.6 ns to WLEN, 3.0 ns to wl_n and 2.1 ns to the wordline, each stage near threshold. A wordline closed within 2 or 3 ns would need one of these stages taken out of the path, for example a pull-up on wl_n driven from SAE_INT itself. The larger row PMOS load WLEN more than twice as much, so the wordline now rises 35.6 ns after CLK at ss_cold (was 30.1 ns) and the access bench places SAE 26.2 ns after CLK (was 23.5 ns). Access time is counted from the wordline rise. The energy bench at tt gave 0.377 pJ for a read after a read (was 0.345 pJ), which also holds the output latch change and SAE placed for a 46 mV split rather than 37 mV.
