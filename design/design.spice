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
*
* k is the step at a corner over the step of the same die at its own process,
* 25 C and 0.6 V, for codes 4 and 8. Worst k over the nominal die and seeds 1
* to 6 (one amplifier with mux, bitline load, output latch and SAE_INT driver,
* schematic). Decision is the delay from SAE_INT to the winning output at
* 30 mV, ss_cold, worst die.
*
* unit on xp and xn (fixed bank)             ss_cold ff_hot sf_cold fs_hot step1 range tt/ss_cold decision
* NMOS 1 um, line at VSS when on (1.2 um2)     0.51   1.47   0.60    1.10   3.5  36 / 15 mV      7.7 ns
* NMOS 4 um (6.4 um2)                          0.64   1.46    -       -     4.5  40 / 20 mV     10.6 ns
* NMOS and PMOS 4 um on one line (10.8 um2)    0.57   1.27   0.67    1.07   3.0  31 / 14 mV     15.5 ns
* NMOS and PMOS 1 um on one line (0.7 um2)     0.52   1.27    -       -     2.4   -              9.7 ns
*
* Screened on the nominal die and seeds 1 and 2 at code 8 (median k at
* ss_cold and ff_hot): PMOS units with the line at VDD when on 0.28 and 2.07,
* NMOS and PMOS units on the same node both switched on 0.54 and 1.55, NMOS
* units on the outputs 0.44 and 1.78, NMOS units with a fixed bank four times
* larger 0.66 and 1.47, NMOS units 8 um long 0.72 and 1.39. The last row of
* the table and the decision of the 4 um NMOS unit also come from these three
* dies only.
*
* We keep the 1 um NMOS unit. No unit reaches 0.8 at ss_cold, because the
* internal nodes fall to a few mV within 2 ns of SAE_INT and the latch then
* decides over tens of ns with both outputs near 0.2 V, where the input pair
* still acts and the trim capacitors no longer do. The NMOS and PMOS unit holds
* ff_hot at 1.27, but every unit that adds capacitance on the internal nodes
* slows the decision at ss_cold, which the access time cannot absorb.
*
* 3.5 mV is the median step between codes -1 and +1 at tt over the nominal
* die and seeds 1 to 6.
.param sa_trim_step=3.5m

* CLOCK PHASES AT SS_COLD
* The precharge is sized to restore a full-swing write within a 100 ns CLK-low
* phase at ss_cold. The CLK-high phase there is 80 ns, as in the macro decks;
* with 60 ns, Q of a read on the drawn core is not yet valid when CLK falls.
* Q is sampled after the fall (datasheet, Timing). Higher supplies use shorter
* phases.
.param t_clk_low_slow=100n
.param t_clk_high_slow=80n
