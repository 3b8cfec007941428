* BHATRIMSENSE OPERATING POINT
* Included by every testbench and by the macro top. Sizes that follow from
* these choices are written beside the devices in cells/.

* PRECHARGE LEVEL
* VPRE = VDD - DVPRE. The mux and precharge PMOS conduct the read signal with
* VSG = VPRE only, so VPRE must stay at or above the PMOS threshold at ss_cold
* (|VTP| about 0.46 V at 0.55 V and 0 C), which caps DVPRE near 90 mV. Each
* 73 mV below that ceiling makes the input pair, the mux and the precharge ten
* times weaker. Below the ceiling a larger DVPRE attenuates the latch NMOS share
* of offset by 10^(-DVPRE/2S). We take 80 mV, leaving 10 mV for the VPRE
* source's own error at ss_cold.
.param dvpre=0.08

* SENSE AMPLIFIER INPUT PAIR
* sa_win*sa_lin = 4 um2 a device gives 2.75 mV of pair threshold sigma.
* alpha = WIN/WEN sets how far the tail, rather than the pair, limits the
* current. At alpha = 8 the tail starved the latch at ss_cold: with 0.1 mV at
* the inputs both outputs sat near 0.2 V for 60 ns and never resolved. At
* alpha = 2 the same input resolves within 40 ns. The trim gain drift did not
* depend on alpha between 2 and 8 (ff_hot over its trim point 1.28, ss_cold
* over its trim point 0.75, measured on the amplifier alone in a scratch
* schematic testbench that the project does not keep), so the choice
* is set by regeneration at ss_cold.
.param sa_win=4u
.param sa_lin=1u
.param sa_alpha=2

* TRIM STEP
* Offset removed by one code unit at tt, the seed of the production search.
* The search picks codes from measured residuals, so this only centres it.
.param sa_trim_step=2.8m

* CLOCK PHASES AT SS_COLD
* The precharge is sized to restore a full-swing write within a 100 ns CLK-low
* phase at ss_cold. The CLK-high phase there is 60 ns, inside which a write
* completes at sf_cold and a read latches its data. Faster corners may use
* shorter phases.
.param t_clk_low_slow=100n
.param t_clk_high_slow=60n
