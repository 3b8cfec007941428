#!/usr/bin/env python3
"""Types out the whole-macro testbenches (checkerboard, access, energy, leakage, wordline, hold, setup)."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROWS = 16
COLUMNS = 4

# CYCLE
# Times are fractions of the period tper, which the deck sets from the supply:
# 180 ns at 0.55 V (80 ns high, 100 ns low at ss_cold), 100 ns at 0.6 V and
# 60 ns at 0.66 V. All events scale with it.
PERIOD = ".param tper={vdd < 0.575 ? 180n : (vdd < 0.63 ? 100n : 60n)}"
T_HIGH = 80 / 180
T_SAE = 28 / 180         # SAE after CLK rise; the access deck places it at 26.2 ns for 30 mV at ss_cold
T_SAE_END = 76 / 180     # SAE falls before CLK
T_INPUT = T_HIGH + 50 / 180   # inputs move mid low phase
T_SAMPLE = T_HIGH + 30 / 180  # Q is sampled with SAE_INT low and precharge running
EDGE = "1n"
START = 0.1                # first CLK rise, in periods
MAX_STEP = "{tper/8}"
ACCESS_STEP = "{tper/200}"

# reltol 1e-3 with abstol 10 pA and vntol 10 uV took 1.5 times fewer
# iterations than reltol 1e-4. trtol stays at its default of 7: at 20 a cell
# written at sf_cold crossed its trip point in 2 ns steps and the run stopped
# on a NaN (see the note on 'Timestep too small'). The operating point starts
# from source stepping, because the first Newton step from 0 V lands where the
# kit's PSP model returns NaN and the gmin stepping that ngspice falls back on
# took four times longer.
HEADER = """.include design/design.spice
.include cells/sa_core.spice
.include macro/array.spice
.include macro/bhatrimsense.spice
.option method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5 noopiter gminsteps=0
"""

INSTANCE = """* MACRO
xdut vdd 0 vpre clk ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 sae q3 q2 q1 q0 tm tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 bhatrimsense

* SUPPLIES AND ANALOG PINS
* The kit cells that drive the pins and load Q sit on their own supply, vbench,
* so the macro's energy is what VDD and VPRE deliver.
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vpre_src vpre_raw 0 {vdd-dvpre}
rvpre vpre_raw vpre 100
vtest_src test_raw 0 {vdd-dvpre}
"""

STATIC = """* STATIC PINS
* Test mode off and every trim code 0; the test pins rest at VPRE.
vtm_src tm_raw 0 0
rtm tm_raw tm 10k
vtrim_src trim_raw 0 0
"""

LOADS = """* OUTPUT LOADS
xload0 qload0 q0 vddb 0 sg13g2_inv_1
xload1 qload1 q1 vddb 0 sg13g2_inv_1
xload2 qload2 q2 vddb 0 sg13g2_inv_1
xload3 qload3 q3 vddb 0 sg13g2_inv_1
"""


def at(fraction, shift=""):
    """A time as a multiple of the period, optionally one edge later."""
    return f"{{{fraction:.6g}*tper{'+' + shift if shift else ''}}}"


def pwl(points):
    return "pwl(" + " ".join(f"{time} {level}" for time, level in points) + ")"


def waveform(levels, start, edge_at):
    """Digital levels per cycle (0/1 or an expression), changing edge_at into the cycle before."""
    points = [(0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            when = start + cycle - 1 + edge_at
            points += [(at(when), levels[cycle - 1]), (at(when, EDGE), levels[cycle])]
    return points


def level(value):
    return "{vdd}" if value == 1 else ("0" if value == 0 else value)


def pins(cycles, start):
    """PWL sources and kit buffers for every digital pin; cycles is a list of dicts."""
    lines = ["* DIGITAL PINS", "* Each pin is a PWL source into a kit buffer on the macro supply."]
    clock = [(0, 0)]
    sae = [(0, 0)]
    for k, cycle in enumerate(cycles):
        rise = start + k
        high = rise + cycle.get("clk_high", T_HIGH)
        clock += [(at(rise), 0), (at(rise, EDGE), "{vdd}"), (at(high), "{vdd}"), (at(high, EDGE), 0)]
        if cycle.get("sae"):
            fire = rise + cycle.get("sae_at", T_SAE)
            end = rise + cycle.get("sae_end", T_SAE_END)
            sae += [(at(fire), 0), (at(fire, EDGE), "{vdd}"), (at(end), "{vdd}"), (at(end, EDGE), 0)]
    lines.append(f"vclk clk_raw 0 {pwl([(t, level(v)) for t, v in clock])}")
    lines.append("xbuf_clk clk clk_raw vddb 0 sg13g2_buf_4")
    lines.append(f"vsae sae_raw 0 {pwl([(t, level(v)) for t, v in sae])}")
    lines.append("xbuf_sae sae sae_raw vddb 0 sg13g2_buf_1")
    names = ["ce", "we", "a5", "a4", "a3", "a2", "a1", "a0", "d3", "d2", "d1", "d0"]
    for name in names:
        levels = [cycle[name] for cycle in cycles]
        # The first cycle's inputs hold from time 0; each later one moves mid low phase.
        points = waveform(levels, start, T_INPUT)
        lines.append(f"v{name} {name}_raw 0 {pwl([(t, level(v)) for t, v in points])}")
        lines.append(f"xbuf_{name} {name} {name}_raw vddb 0 sg13g2_buf_1")
    for n in range(4):
        lines.append(f"rtp{n} test_raw tp{n} 10k")
        lines.append(f"rtn{n} test_raw tn{n} 10k")
        for bit in (4, 3, 2, 1, 0):
            lines.append(f"rtrim{n}_{bit} trim_raw trim{n}_{bit} 10k")
    return "\n".join(lines) + "\n"


def address_bits(word):
    return {f"a{i}": (word >> i) & 1 for i in range(6)}


def power_up(held):
    """.ic lines that start every cell in a stable state and every output latch at Q = 0.

    held(row, column) is the level of the cell's q node, a number or an
    expression in braces.
    """
    lines = ["* POWER-UP STATE",
             "* The operating point would otherwise leave every cell and output latch at",
             "* its metastable point (see the note on 'Timestep too small').",]
    for row in range(ROWS):
        nodes = []
        for column in range(ROWS):
            q = held(row, column)
            qb = "{vdd}" if q == "0" else ("0" if q == "{vdd}" else "{vdd-" + q.strip("{}") + "}")
            cell = f"xdut.xarray.xcell_{row}_{column}"
            nodes.append(f"v({cell}.q)={q} v({cell}.qb)={qb}")
        lines.append(".ic " + " ".join(nodes))
    lines.append(".ic " + " ".join(f"v(xdut.xlatch{b}.q_b)={{vdd}} v(xdut.xlatch{b}.q_i)=0" for b in range(4)))
    return "\n".join(lines) + "\n"


def checkerboard():
    """Physical checkerboard: cell (row, column) holds (row + column) mod 2, bit b owning columns 4b..4b+3."""
    words = ROWS * COLUMNS
    address = []
    for bit in range(6):
        # A0..A5 count the word, so bit k is a pulse of 2^k cycles, period 2^(k+1)
        cycles = 2 ** bit
        delay = "tmove" if cycles == 1 else f"tmove+{cycles - 1}*tper"
        address += [f"va{bit} a{bit}_raw 0 pulse(0 {{vdd}} {{{delay}}} {EDGE} {EDGE} "
                    f"{{{cycles}*tper-{EDGE}}} {{{2 * cycles}*tper}})",
                    f"xbuf_a{bit} a{bit} a{bit}_raw vddb 0 sg13g2_buf_1"]
    # Data of words 0..7 is 0 1 0 1 1 0 1 0 (A0 xor A2) and repeats every eight words.
    low, high = "{vdd*inverse}", "{vdd*(1-inverse)}"
    data = [(0, low), (EDGE, high), ("{tper}", high), (f"{{tper+{EDGE}}}", low), ("{2*tper}", low),
            (f"{{2*tper+{EDGE}}}", high), ("{4*tper}", high), (f"{{4*tper+{EDGE}}}", low), ("{5*tper}", low),
            (f"{{5*tper+{EDGE}}}", high), ("{6*tper}", high), (f"{{6*tper+{EDGE}}}", low), ("{8*tper}", low)]

    def held(row, column):
        # every write flips its cells
        return "{vdd*abs(%d-inverse)}" % (1 - (row + column) % 2)

    lines = ["bhatrimsense checkerboard: every word written, then every word read back",
             ".param inverse=0", PERIOD,
             f".param tstart={{{START}*tper}}                $ first CLK rise",
             f".param thigh={{{T_HIGH:.6g}*tper}}",
             f".param tmove={{tstart+{T_INPUT:.6g}*tper}}     $ inputs move mid low phase, here into word 1",
             f".param tsae={{{T_SAE:.6g}*tper}}            $ SAE after CLK rise",
             HEADER, INSTANCE, STATIC, LOADS,
             "* DIGITAL PINS",
             "* Each pin is a source into a kit buffer on the bench supply. Words 0 to 63",
             "* are written, then the address wraps and words 0 to 63 are read. SAE falls",
             "* with the inputs in the low phase, since CLK ends SAE_INT anyway and the",
             "* amplifier reset then shares the time points of the precharge.",
             f"vclk clk_raw 0 pulse(0 {{vdd}} {{tstart}} {EDGE} {EDGE} {{thigh-{EDGE}}} {{tper}})",
             "xbuf_clk clk clk_raw vddb 0 sg13g2_buf_4",
             f"vsae sae_raw 0 pulse(0 {{vdd}} {{tstart+{words}*tper+tsae}} {EDGE} {EDGE} {{tmove-tstart-tsae-{EDGE}}} {{tper}})",
             "xbuf_sae sae sae_raw vddb 0 sg13g2_buf_1",
             "vce ce_raw 0 {vdd}",
             "xbuf_ce ce ce_raw vddb 0 sg13g2_buf_1",
             f"vwe we_raw 0 pwl(0 {{vdd}} {{tmove+{words - 1}*tper}} {{vdd}} {{tmove+{words - 1}*tper+{EDGE}}} 0)",
             "xbuf_we we we_raw vddb 0 sg13g2_buf_1",
             *address,
             f"vd d_raw 0 {pwl(data)} td={{tmove}} r=0",
             *[f"xbuf_d{b} d{b} d_raw vddb 0 sg13g2_buf_1" for b in range(4)],
             *[f"rtp{n} test_raw tp{n} 10k\nrtn{n} test_raw tn{n} 10k" for n in range(4)],
             *[f"rtrim{n}_{bit} trim_raw trim{n}_{bit} 10k" for n in range(4) for bit in (4, 3, 2, 1, 0)],
             "", power_up(held),
             "* RUN CONSTANTS",
             "vinverse inverse_node 0 {inverse}",
             "vperiod period_node 0 {tper}",
             "vstart start_node 0 {tstart}", "",
             f".tran 1n {{tstart+{2 * words}*tper}} 0 {MAX_STEP}",
             ".save v(q0) v(q1) v(q2) v(q3) v(vdd) v(inverse_node) v(period_node) v(start_node) v(xdut.sae_int)",
             ".save " + " ".join(f"v(xdut.sap{b}) v(xdut.san{b})" for b in range(4)),
             ".control", "run",
             "let supply = v(vdd)[0]", "let half = supply/2", "let flip = v(inverse_node)[0]",
             "let period = v(period_node)[0]", "let first = v(start_node)[0]",
             "let errors = 0", "let margin = 1", "let split_min = 1", "",
             "* READS",
             "let word = 0",
             f"repeat {words}",
             f"let begin = first + ({words} + word)*period",
             "meas tran enable when v(xdut.sae_int)=$&half rise=1 td=$&begin",
             "let split = 1"]
    for b in range(4):
        lines += [f"meas tran in_p find v(xdut.sap{b}) at=$&enable",
                  f"meas tran in_n find v(xdut.san{b}) at=$&enable",
                  "if abs(in_p - in_n) lt split", "let split = abs(in_p - in_n)", "end"]
    lines += ["let split_mv = 1000*split",
              'echo "read_split_mv = $&split_mv"',
              "if split lt split_min", "let split_min = split", "end",
              f"let sample_time = first + ({words} + word + {T_SAMPLE:.6g})*period",
              "let expected = abs((floor(word/4) + word) % 2 - flip)"]
    for b in range(4):
        lines += [f"meas tran level find v(q{b}) at=$&sample_time",
                  "let errors = errors + abs((level/supply gt 0.5) - expected)",
                  "if abs(level/supply - 0.5) lt margin", "let margin = abs(level/supply - 0.5)", "end"]
    lines += ["let word = word + 1", "end", "",
              "let margin_mv = 1000*margin*supply", "let split_min_mv = 1000*split_min",
              'echo "bit_errors = $&errors"',
              'echo "q_margin_mv = $&margin_mv"',
              'echo "split_min_mv = $&split_min_mv"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def word_cycle(word, data, write):
    cycle = {"ce": 1, "we": 1 if write else 0, "sae": not write, **address_bits(word)}
    cycle.update({f"d{b}": (data >> b) & 1 for b in range(4)})
    return cycle


def read_measures(cycle, start, tag, bits=range(4)):
    """Wordline-to-Q delay and the split at SAE_INT for one read cycle."""
    begin = f"{start + cycle:.6g}*period"
    lines = [f"let begin = {begin}",
             "meas tran enable when v(xdut.sae_int)=$&half rise=1 td=$&begin"]
    for b in bits:
        lines += [f"meas tran in_p{b} find v(xdut.sap{b}) at=$&enable",
                  f"meas tran in_n{b} find v(xdut.san{b}) at=$&enable",
                  f"let split{b} = 1000*abs(in_p{b}-in_n{b})",
                  f'echo "split_at_enable_mv = $&split{b}"']
    return lines


def access():
    """Two reads whose data differ from the read before, at ss_cold.

    A first run fires SAE late and measures when the split across the
    amplifier inputs of bit 0 reaches 30 mV and how long SAE takes to reach
    SAE_INT. The second run fires SAE so that SAE_INT arrives 1 ns after that
    point, which is the earliest sense enable the specification allows, and
    measures from it.
    """
    start = START
    cycles = [word_cycle(0, 0b0000, True), word_cycle(5, 0b1111, True),
              word_cycle(0, 0, False), word_cycle(5, 0, False), word_cycle(0, 0, False)]
    for cycle in cycles[2:]:
        cycle["sae_at"] = 40 / 180
    stop = start + len(cycles)
    reads = (2, 3, 4)
    lines = ["bhatrimsense access time: wordline rise to latched Q, two reads of changing data",
             PERIOD, HEADER, INSTANCE, STATIC, LOADS, pins(cycles, start), power_up(lambda row, column: "0"),
             "vperiod period_node 0 {tper}", "",
             # the placement run ends once the read of cycle 3 has fired
             f".tran 1n {at(start + 3 + 60 / 180)} 0 {ACCESS_STEP}",
             ".control", "run",
             "let period = v(period_node)[0]", "let supply = v(vdd)[0]", "let half = supply/2",

             "* SENSE ENABLE PLACEMENT",
             f"let begin = {start + 3:.6g}*period",
             "let split_bit0 = v(xdut.sap0)-v(xdut.san0)",
             "meas tran reach when split_bit0=0.03 rise=1 td=$&begin",
             "meas tran enable_delay trig v(sae_raw) val=$&half rise=1 td=$&begin "
             "targ v(xdut.sae_int) val=$&half rise=1 td=$&begin",
             "let offset = reach - begin - enable_delay + 1n"]
    points = ["0 0"]
    for k in reads:
        lines += [f"let on{k} = {start + k:.6g}*period + offset", f"let rise{k} = on{k} + 1n",
                  f"let off{k} = {start + k + T_SAE_END:.6g}*period", f"let fall{k} = off{k} + 1n"]
        points.append(f"$&on{k} 0 $&rise{k} $&supply $&off{k} $&supply $&fall{k} 0")
    # Vectors belong to the run that made them, so what the second run needs
    # is kept in variables.
    lines += ["alter @vsae[pwl] = [ " + " ".join(points) + " ]",
              "let offset_ns = 1e9*offset", 'echo "sae_after_clk_ns = $&offset_ns"',
              "let step_limit = period/200",
              "set period_kept = $&period", "set supply_kept = $&supply",
              f"let stop = {stop:.6g}*period",
              "tran 1n $&stop 0 $&step_limit",
              "let period = $period_kept", "let supply = $supply_kept", "let half = supply/2"]
    for cycle, row, edge in ((3, 1, "rise"), (4, 0, "fall")):
        lines += read_measures(cycle, start, f"c{cycle}")
        lines += [f"meas tran open trig v(xdut.sae_int) val=$&half rise=1 td=$&begin "
                  f"targ v(xdut.wl{row}) val=$&half fall=1 td=$&begin",
                  "let open_ns = 1e9*open",
                  'echo "wordline_open_after_enable_ns = $&open_ns"']
        for b in range(4):
            lines += [f"meas tran access{b} trig v(xdut.wl{row}) val=$&half rise=1 td=$&begin "
                      f"targ v(q{b}) val=$&half {edge}=1 td=$&begin",
                      f"let access{b}_ns = 1e9*access{b}",
                      f'echo "wordline_to_data_ns = $&access{b}_ns"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def energy():
    """A read after a read of the same word, from one CLK rise to the next, at tt."""
    start = START
    cycles = [word_cycle(5, 0b1010, True), word_cycle(5, 0, False), word_cycle(5, 0, False),
              word_cycle(5, 0, False)]
    # SAE 4.5 ns after CLK at tt, so SAE_INT arrives soon after 30 mV stand on
    # the amplifier inputs, as an access at this corner would place it.
    for cycle in cycles[1:]:
        cycle["sae_at"] = 0.045
    stop = start + 3.05   # just past the CLK rise that ends the measured read
    lines = ["bhatrimsense read energy: a read after a read, every supply of the macro",
             PERIOD, HEADER, INSTANCE, STATIC, LOADS, pins(cycles, start), power_up(lambda row, column: "0"),
             "vperiod period_node 0 {tper}", "",
             f".tran 1n {at(stop)} 0 {ACCESS_STEP}",
             ".control", "run",
             "let period = v(period_node)[0]", "let half = v(vdd)[0]/2",
             "let power_vdd = -v(vdd)*i(vdd)", "let power_vpre = -v(vpre_raw)*i(vpre_src)",
             "let power = power_vdd + power_vpre",
             f"let from = {start + 2:.6g}*period", f"let to = {start + 3:.6g}*period",
             "meas tran read_energy integ power from=$&from to=$&to",
             "meas tran vpre_energy integ power_vpre from=$&from to=$&to",
             "let read_pj = 1e12*read_energy", "let vpre_pj = 1e12*vpre_energy",
             'echo "read_word_pj = $&read_pj"', 'echo "vpre_share_pj = $&vpre_pj"']
    lines += read_measures(2, start, "c2")
    lines += [f"meas tran q{b}_end find v(q{b}) at=$&to" for b in range(4)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage():
    """Standby current of VDD and VPRE with CLK stopped low after four writes that flip their cells.

    The figure is the mean over the last window, and the drift from the
    window before shows that the run has settled.
    """
    # Words written before the clock stops: two of 1111 and two of 0000 of
    # the checkerboard, one in each row group and each column.
    words = (9, 22, 40, 63)
    # At tt, 85 C and 0.55 V, the least leakage of the sweep, the last nodes
    # to settle are the stacked nodes of the column select NAND3s in the
    # control block: within 0.1 mV of their final level 20 us after CE falls,
    # with the VDD current within 0.001% of its final value (0.014% under it
    # at 10 us).
    settle = "20u"   # from the CE and WE fall to the end of the run
    window = "1u"    # the mean is taken over the last window and compared with the one before
    start = START
    cycles = [word_cycle(word, 0b1111 * (((word >> 2) + word) % 2), True) for word in words]
    standby = {**cycles[-1], "ce": 0, "we": 0}
    written = {(word >> 2, 4 * b + (word & 3)) for word in words for b in range(4)}

    def checkerboard_q(row, column):
        return (row + column) % 2

    def held(row, column):
        return "{vdd}" if checkerboard_q(row, column) ^ ((row, column) in written) else "0"

    clock = [(0, 0)]
    for k in range(len(cycles)):
        clock += [(at(start + k), 0), (at(start + k, EDGE), "{vdd}"),
                  (at(start + k + T_HIGH), "{vdd}"), (at(start + k + T_HIGH, EDGE), 0)]
    pin_lines = ["* DIGITAL PINS",
                 "* Each pin is a PWL source into a kit buffer on the bench supply. CLK pulses",
                 "* once for each write and then stays low; CE and WE fall mid low phase after",
                 "* the last write, and the address and data keep its values. SAE stays low.",
                 f"vclk clk_raw 0 {pwl([(t, level(v)) for t, v in clock])}",
                 "xbuf_clk clk clk_raw vddb 0 sg13g2_buf_4",
                 "vsae sae_raw 0 0",
                 "xbuf_sae sae sae_raw vddb 0 sg13g2_buf_1"]
    for name in ["ce", "we", "a5", "a4", "a3", "a2", "a1", "a0", "d3", "d2", "d1", "d0"]:
        points = waveform([cycle[name] for cycle in cycles + [standby]], start, T_INPUT)
        pin_lines += [f"v{name} {name}_raw 0 {pwl([(t, level(v)) for t, v in points])}",
                      f"xbuf_{name} {name} {name}_raw vddb 0 sg13g2_buf_1"]
    for n in range(4):
        pin_lines += [f"rtp{n} test_raw tp{n} 10k", f"rtn{n} test_raw tn{n} 10k"]
        pin_lines += [f"rtrim{n}_{bit} trim_raw trim{n}_{bit} 10k" for bit in (4, 3, 2, 1, 0)]

    quiet = start + len(cycles) - 1 + T_INPUT   # CE and WE fall
    cells = [(row, column) for row in range(ROWS) for column in range(ROWS)]
    lines = ["bhatrimsense standby leakage: CLK stopped low after a few writes, VDD and VPRE",
             PERIOD, f".param tquiet={{{quiet:.6g}*tper+{EDGE}}}   $ CE and WE low, every input static",
             f".param tsettle={settle} twindow={window}",
             HEADER, INSTANCE, STATIC, LOADS, "\n".join(pin_lines) + "\n", power_up(held),
             "* RUN CONSTANTS", "vquiet quiet_node 0 {tquiet}", "vwindow window_node 0 {twindow}", "",
             "* The step limit of the other decks holds the writes; in the standby, where",
             "* nothing moves, it sets the cost: 900 points at 0.55 V, 2,700 at 0.66 V.",
             f".tran 1n {{tquiet+tsettle}} 0 {MAX_STEP}",
             ".save i(vdd) i(vpre_src) v(vdd) v(vpre_raw) v(quiet_node) v(window_node)",
             *[".save " + " ".join(f"v(xdut.xarray.xcell_{row}_{column}.q)" for column in range(ROWS))
               for row in range(ROWS)],
             ".control", "run",
             "let supply = v(vdd)[0]", "let half = supply/2", "let last = length(time)-1",
             "let late_to = time[last]", "let window = v(window_node)[0]",
             "let late_from = late_to - window", "let early_from = late_to - 2*window",
             "* currents delivered by the sources, and their powers",
             "let current_vdd = -i(vdd)", "let current_vpre = -i(vpre_src)",
             "let power = -v(vdd)*i(vdd) - v(vpre_raw)*i(vpre_src)",
             "meas tran vdd_late avg current_vdd from=$&late_from to=$&late_to",
             "meas tran vpre_late avg current_vpre from=$&late_from to=$&late_to",
             "meas tran power_late avg power from=$&late_from to=$&late_to",
             "meas tran vdd_early avg current_vdd from=$&early_from to=$&late_from",
             "meas tran vpre_early avg current_vpre from=$&early_from to=$&late_from",
             "let leakage_vdd_na = 1e9*vdd_late", "let leakage_vpre_na = 1e9*vpre_late",
             "let leakage_nw = 1e9*power_late",
             "let drift_vdd_pct = 100*(vdd_late - vdd_early)/vdd_late",
             "let drift_vpre_pct = 100*(vpre_late - vpre_early)/vdd_late",
             'echo "leakage_vdd_na = $&leakage_vdd_na"',
             'echo "leakage_vpre_na = $&leakage_vpre_na"',
             'echo "leakage_nw = $&leakage_nw"',
             "* the change from the window before, as a share of the VDD current",
             'echo "drift_vdd_pct = $&drift_vdd_pct"',
             'echo "drift_vpre_pct = $&drift_vpre_pct"',
             "* cells that do not hold the checkerboard at the end of the run",
             "let errors = 0"]
    for row, column in cells:
        test = "lt" if checkerboard_q(row, column) else "gt"
        lines.append(f"let errors = errors + (v(xdut.xarray.xcell_{row}_{column}.q)[$&last] {test} half)")
    lines += ['echo "pattern_errors = $&errors"', ".endc", ".end", ""]
    return "\n".join(lines)


def wordline():
    """A read whose SAE falls well before CLK: the wordline must open exactly once.

    The read's CLK-high phase is stretched to 140/180 of the period, so SAE
    falls about 70 ns before CLK at 0.55 V, long after the wordline has closed.
    """
    start = START
    word = 5
    wordline = f"v(xdut.wl{word >> 2})"
    cycles = [word_cycle(word, 0b1010, True), word_cycle(word, 0, False)]
    cycles[1].update(clk_high=140 / 180, sae_end=50 / 180)
    stop = start + 1 + 150 / 180
    rise, fall = f"{start + 1:.6g}*period", f"{start + 1 + 140 / 180:.6g}*period"   # the read's CLK edges
    lines = ["bhatrimsense wordline pulses: SAE falling well before CLK in a read",
             PERIOD, HEADER, INSTANCE, STATIC, LOADS, pins(cycles, start), power_up(lambda row, column: "0"),
             "vperiod period_node 0 {tper}", "",
             f".tran 1n {at(stop)} 0 {ACCESS_STEP}",
             f".save {wordline} v(vdd) v(period_node)",
             ".control", "run",
             "let period = v(period_node)[0]", "let half = v(vdd)[0]/2",
             f"let rise = {rise}", f"let high_phase = (time gt rise) * (time lt {fall})",
             f"let open = ({wordline} gt half) * high_phase",
             "let points = length(open)",
             "let pulses = mean((open[1,points-1] - open[0,points-2]) gt 0.5)*(points-1)",
             'echo "wordline_pulses = $&pulses"',
             "* peak from 5/180 of a period after the wordline first closed until CLK falls",
             f"meas tran closed when {wordline}=$&half fall=1 td=$&rise",
             "let after_close = (time gt closed + period*5/180) * high_phase",
             f"let peak_mv = 1000*vecmax({wordline}*after_close)",
             'echo "wordline_peak_after_close_mv = $&peak_mv"',
             ".endc", ".end", ""]
    return "\n".join(lines)


# WRITE WALKS
# The hold and setup decks write word 5 with 1111 into an array of zeros while
# one input at a time sits at its other value (word 58, data 0000, WE or CE low).
WALK_WORD = 5
WALK_MOVES = {"a": [f"a{i}" for i in range(6)], "d": [f"d{b}" for b in range(4)], "we": ["we"], "ce": ["ce"]}
WALK_WRITTEN = {**address_bits(WALK_WORD), **{f"d{b}": 1 for b in range(4)}, "we": 1, "ce": 1}
WALK_OTHER = {**address_bits(WALK_WORD ^ 0b111111), **{f"d{b}": 0 for b in range(4)}, "we": 0, "ce": 0}


def walked_pins(first, second, when):
    """Each input pin from its first value to its second at when(name), through a kit buffer."""
    lines = []
    for name, pins_moved in WALK_MOVES.items():
        for pin in pins_moved:
            before, after = level(first[pin]), level(second[pin])
            lines += [f"v{pin} {pin}_raw 0 pwl(0 {before} {{{when(name)}}} {before} {{{when(name)}+{EDGE}}} {after})",
                      f"xbuf_{pin} {pin} {pin}_raw vddb 0 sg13g2_buf_1"]
    for n in range(4):
        lines += [f"rtp{n} test_raw tp{n} 10k", f"rtn{n} test_raw tn{n} 10k"]
        lines += [f"rtrim{n}_{bit} trim_raw trim{n}_{bit} 10k" for bit in (4, 3, 2, 1, 0)]
    return lines


def walk_run(tran):
    """Power-up, the transient and the saved cells, up to the control block."""
    cells = [f"xdut.xarray.xcell_{row}_{column}" for row in range(ROWS) for column in range(ROWS)]
    return ["", power_up(lambda row, column: "0"), "vperiod period_node 0 {tper}", "", tran,
            ".save v(clk) v(vdd) v(period_node) v(a0) v(d0) v(we) v(ce)",
            *[".save " + " ".join(f"v({cell}.q)" for cell in cells[row * ROWS:(row + 1) * ROWS])
              for row in range(ROWS)],
            ".control"]


def walk_errors():
    """Counts the cells that do not hold what the write left in them."""
    targets = {(WALK_WORD >> 2, 4 * b + (WALK_WORD & 3)) for b in range(4)}
    lines = ["let half = v(vdd)[0]/2", "let last = length(time)-1", "let errors = 0"]
    for row, column in ((r, c) for r in range(ROWS) for c in range(ROWS)):
        cell = f"xdut.xarray.xcell_{row}_{column}.q"
        test = "lt" if (row, column) in targets else "gt"
        lines.append(f"let errors = errors + (v({cell})[$&last] {test} half)")
    return lines


def walk_control(figure, variable, first, step, trials, measure):
    """The walk of each input in turn, from the first value of the variable down by step until a trial fails.

    measure(name, pin) gives the lines that set pin_ns and print the trial.
    """
    lines = []
    for name, pins_moved in WALK_MOVES.items():
        lines += [f"* WALK OF {name.upper()}",
                  "set failed = 0", f"set {variable} = {first}", "set passes = 0", f"set {figure}_ns = 0",
                  f"repeat {trials}", "if $failed eq 0",
                  f"alterparam {variable}_{name} = ${variable}", "reset", "run", *walk_errors(),
                  *measure(name, pins_moved[0]),
                  "if errors gt 0", "set failed = 1", "else",
                  f"set {figure}_ns = $&pin_ns", "let passed = $passes + 1", "set passes = $&passed", "end",
                  f"let next = ${variable} - {step}", f"set {variable} = $&next",
                  "end", "end",
                  f"alterparam {variable}_{name} = 1", "reset",
                  f'echo "{figure}_{name}_passes = $passes"',
                  "if $passes gt 0", f'echo "{figure}_{name}_ns = ${figure}_ns"', "end",
                  f'echo "{figure}_{name}_failed = $failed"']
    return lines + [".endc", ".end", ""]


def hold():
    """A write whose inputs move near the CLK fall, each input walked toward it.

    Word 5 is written with 1111 into an array of zeros. One input at a time
    moves at the CLK fall plus a delay that the walk brings down from 6 ns to
    -30 ns in 2 ns steps, until a trial fails: the address to word 58 (every
    bit flips), the data to 0000, WE or CE low. A trial passes when word 5
    holds 1111 and every other cell still holds 0 at the next CLK rise. The
    hold time of an input is the pin delay after CLK of its last passing trial.
    """
    start = START
    fall = start + T_HIGH
    lines = ["bhatrimsense hold: inputs of a write walked toward the CLK fall",
             PERIOD, ".param " + " ".join(f"delta_{name}=1" for name in WALK_MOVES),
             f".param tfall={{{fall:.6g}*tper}}", HEADER, INSTANCE, STATIC, LOADS,
             "* DIGITAL PINS",
             "* Each input holds its write value until tfall plus its own delay.",
             f"vclk clk_raw 0 pwl(0 0 {at(start)} 0 {at(start, EDGE)} {{vdd}} {{tfall}} {{vdd}} {{tfall+{EDGE}}} 0)",
             "xbuf_clk clk clk_raw vddb 0 sg13g2_buf_4",
             "vsae sae_raw 0 0",
             "xbuf_sae sae sae_raw vddb 0 sg13g2_buf_1"]
    lines += walked_pins(WALK_WRITTEN, WALK_OTHER, lambda name: f"tfall+delta_{name}")
    lines += walk_run(f".tran 1n {at(start + 1)} 0 {MAX_STEP}")
    lines += walk_control("hold", "delta", "6e-9", "2e-9", 19, lambda name, pin: [
        "meas tran clk_fall when v(clk)=$&half fall=1",
        f"meas tran pin_move when v({pin})=$&half cross=1 td=1n",
        "let pin_ns = 1e9*(pin_move - clk_fall)", "let source_ns = 1e9*$delta",
        f'echo "walk of {name}: source $&source_ns ns, pin $&pin_ns ns after CLK, $&errors cells wrong"'])
    return "\n".join(lines)


def setup():
    """A write whose inputs arrive late, each input walked past the CLK rise.

    Word 5 is written with 1111 into an array of zeros. One input at a time
    comes from its earlier value (word 58, data 0000, WE or CE low) at the CLK
    rise minus a lead that the walk brings down from 1/9 of a period in steps
    of 1/45 (20 ns and 4 ns at 0.55 V), until a trial fails or the input
    arrives 68/180 of a period after CLK. The other inputs take their write
    values 1 ns into the run. A trial passes when word 5 holds 1111 and every
    other cell still holds 0 at the end of the CLK-low phase. The setup time
    of an input is the pin lead before CLK of its last passing trial.
    """
    lines = ["bhatrimsense setup: inputs of a write walked past the CLK rise",
             PERIOD, ".param " + " ".join(f"lead_{name}=1" for name in WALK_MOVES),
             f".param trise={{{START}*tper+20n}}   $ room for the longest lead",
             f".param tfall={{trise+{T_HIGH:.6g}*tper}}", HEADER, INSTANCE, STATIC, LOADS,
             "* DIGITAL PINS",
             "* Each input takes its write value at trise minus its own lead, in periods.",
             "* A lead of 1, the value when the input is not walked, moves it 1 ns into",
             "* the run.",
             f"vclk clk_raw 0 pwl(0 0 {{trise}} 0 {{trise+{EDGE}}} {{vdd}} {{tfall}} {{vdd}} {{tfall+{EDGE}}} 0)",
             "xbuf_clk clk clk_raw vddb 0 sg13g2_buf_4",
             "vsae sae_raw 0 0",
             "xbuf_sae sae sae_raw vddb 0 sg13g2_buf_1"]
    lines += walked_pins(WALK_OTHER, WALK_WRITTEN, lambda name: f"max(trise-lead_{name}*tper,1n)")
    lines += walk_run(".tran 1n {trise+tper} 0 " + MAX_STEP)
    lines += walk_control("setup", "lead", "0.111111", "0.0222222", 23, lambda name, pin: [
        "meas tran clk_rise when v(clk)=$&half rise=1",
        f"meas tran pin_move when v({pin})=$&half cross=1 td=5n",
        "let pin_ns = 1e9*(clk_rise - pin_move)",
        f'echo "walk of {name}: source $lead periods, pin $&pin_ns ns before CLK, $&errors cells wrong"'])
    return "\n".join(lines)


def write(name, deck):
    """Writes a deck with a note under its title line that it is generated."""
    title, rest = deck.split("\n", 1)
    (HERE / name).write_text(f"{title}\n* Generated by benches/make_decks.py; edit the script, not this file.\n{rest}")


if __name__ == "__main__":
    write("checkerboard.sp", checkerboard())
    write("access.sp", access())
    write("energy.sp", energy())
    write("leakage.sp", leakage())
    write("wordline.sp", wordline())
    write("hold.sp", hold())
    write("setup.sp", setup())
