"""Read slice of bhatrimsense for the trim, offset and column benches."""
import os
import re
import sys
from pathlib import Path

from trim import TrimError, code_bits

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "design.spice"
SA_CORE = ROOT / "cells" / "sa_core.spice"

# Bench source impedances
R_STATIC = "10k"       # static pins (TM, CE, WE, A, TRIM)
R_ANALOG = "1k"        # TPn, TNn and VPRE
COMMON_LOAD = "{25f*wire}"   # mux junctions, wire and the selected bitline, seen from an amplifier input
BITLINE_LOAD = "{4f+8f*wire}"  # 16 access junctions (4 fF) and 40 um of Metal2 (8 fF at wire = 1)

# Comparison timing
# Each comparison is one cycle of a running transient. The test pins move
# as SAE falls, SAE rises again once the inputs have settled, and the
# transient pauses with SAE still high to read the amplifier outputs
# and the output latch. Where every amplifier has parted its outputs to the
# rails and its latch has followed, SAE falls at the start of the next
# cycle; otherwise SAE stays high to the next look, which is the very firing
# a longer SAE would have given. Q is read just before the next firing. The
# test gates conduct with VSG = VPRE only, so at 0 C the inputs settle with a
# time constant near 10 ns and get 80 ns. At 0 C SAE_INT is 17 ns late and
# the latch has followed 43 to 57 ns after SAE rises (ss, 0.55 V), against
# 8 to 36 ns at 25 C and 0.6 V over tt and ss. A later look costs about as
# many time points as 16 ns more of SAE, so the first look comes late enough
# for most comparisons at the process. Within about 0.1 mV of its
# flip point an amplifier can take far longer, so one still undecided at the
# last look is fired again with SAE high 400 ns at reltol 1e-4.
T_SETTLE = (20e-9, 80e-9)       # warm, cold
T_FIRST_LOOK = ((26e-9, 55e-9), (400e-9, 400e-9))    # SAE high at the first look, by attempt
T_SLOW_LATER = (8e-9, 5e-9)     # first look later in ss
T_LOOK_STEP = (8e-9, 15e-9)
T_SAE_LIMIT = ((120e-9, 150e-9), (400e-9, 400e-9))   # SAE high at the last look, by attempt
T_EDGE = 1e-9
T_LOOK = 0.5e-9                 # Q before SAE rises
T_MAX_STEP = 2e-9
T_STOP = 1e-3                   # far beyond any session; the transient is paused, never finished

# Steps of 5 ns moved the flip point of a die at 0 C by over 1 mV, so the
# step stays at 2 ns. reltol 1e-3 measured within 0.3 mV of 1e-4 at tt.
RELTOL = (1e-3, 1e-4)


def design_parameter(name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", DESIGN.read_text(), re.M)
    if not match:
        raise RuntimeError(f"{DESIGN} has no .param {name}")
    return float(match.group(1).replace("m", "e-3").replace("u", "e-6").replace("n", "e-9"))


def header(temp=None, vdd=None):
    """The corner header from signoff, optionally moved to another temperature and supply."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temp is not None:
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.M)
        if count != 1:
            raise RuntimeError("corner header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text, flags=re.M)
        if count != 1:
            raise RuntimeError("corner header has no single vdd parameter")
    return text


def header_temp(text):
    return float(re.search(r"^\.temp\s+(\S+)", text, re.M).group(1))


def header_vdd(text):
    return float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M).group(1))


def static(name, node, level):
    return f"v{name} {name}_src 0 {level}\nr{name} {name}_src {node} {R_STATIC}"


def edge(name, node, points):
    """A digital pin driven by a kit buffer from a PWL source with 1 ns edges."""
    pwl = " ".join(f"{t:.4g} {v}" for t, v in points)
    return f"v{name} {name}_raw 0 pwl({pwl})\nxbuf_{name} {node} {name}_raw vdd 0 sg13g2_buf_1"


def slice_deck(head, column=0, cell_value=None):
    """The read slice in test mode, with TPn = TNn = VPRE and every trim code 0.

    With cell_value set, bit 0 carries the critical column: 16 cells on the
    selected pair, the far one (row 15) holding cell_value and the other 15
    the opposite, and CLK, WE, D0 and the two wordlines of rows 14 and 15 come
    from kit buffers for the column bench to drive.
    """
    vdd = header_vdd(head)
    dvpre = design_parameter("dvpre")
    vpre = vdd - dvpre
    lines = ["* bhatrimsense read slice in test mode", head,
             f".include {DESIGN}", f".include {os.environ['SIGNOFF_NETLIST']}", f".include {SA_CORE}",
             ".option method=gear reltol=1e-3 noopiter", ""]

    # SUPPLIES
    lines += ["vdd vdd 0 {vdd}", f"vpre_src vpre_raw 0 {vpre:.6f}", f"rvpre vpre_raw vpre {R_ANALOG}"]

    # STATIC PINS
    a1, a0 = (column >> 1) & 1, column & 1
    lines += [static("tm", "tm", "{vdd}"), static("ce", "ce", "{vdd}"),
              static("a1", "a1", "{vdd}" if a1 else 0), static("a0", "a0", "{vdd}" if a0 else 0)]
    if cell_value is None:
        lines += [static("we", "we", 0), static("clk", "clk", "{vdd}")]
    else:
        lines += [edge("we", "we", [(0, 0)]), edge("clk", "clk", [(0, "{vdd}")]), edge("d0", "d0", [(0, 0)]),
                  edge("wl14", "wl14", [(0, 0)]), edge("wl15", "wl15", [(0, 0)]), static("wl_off", "wl_off", 0)]
    for n in range(4):
        for bit in (4, 3, 2, 1, 0):
            lines += [f"vtrim{n}_{bit} trim{n}_{bit}_src 0 pwl(0 0)", f"rtrim{n}_{bit} trim{n}_{bit}_src trim{n}_{bit} {R_STATIC}"]

    # SENSE ENABLE
    lines += ["vsae sae_raw 0 pwl(0 0)", "xbuf_sae sae sae_raw vdd 0 sg13g2_buf_1"]

    # FORCED DIFFERENTIAL
    for n in range(4):
        lines += [f"vtp{n} tp{n}_src 0 pwl(0 {vpre:.7f})", f"rtp{n} tp{n}_src tp{n} {R_ANALOG}",
                  f"vtn{n} tn{n}_src 0 pwl(0 {vpre:.7f})", f"rtn{n} tn{n}_src tn{n} {R_ANALOG}"]

    # CONTROL
    lines.append("xcontrol clk ce we tm sae a1 a0 pre_n wlen wden sae_int sel0 sel1 sel2 sel3 "
                 "sel0_n sel1_n sel2_n sel3_n tm_b tm_n vdd 0 control")

    # BITLINES, MUX AND WRITE DRIVERS
    # Only the selected pair of each bit carries its precharge cell. The
    # others sit behind an open mux and are held by a 1 Gohm leak alone.
    # In the column slice only bit 0 reads, so bits 1 to 3 keep their
    # amplifiers (the trim search fires all four) behind a plain capacitor for
    # the mux common node instead of their mux, bitlines and write driver.
    for b in range(4):
        if cell_value is not None and b > 0:
            lines += [f"csap{b} sap{b} 0 {COMMON_LOAD}", f"csan{b} san{b} 0 {COMMON_LOAD}",
                      f"rsap{b} sap{b} vpre 1g", f"rsan{b} san{b} vpre 1g"]
            continue
        pairs = []
        for k in range(4):
            c = 4 * b + k
            pairs.append(f"bl{c} blb{c}")
            if cell_value is not None and b == 0 and k == column:
                lines += [f"xcell{r} bl{c} blb{c} {'wl' + str(r) if r >= 14 else 'wl_off'} vdd 0 bitcell"
                          for r in range(16)]
                held = {r: cell_value if r == 15 else 1 - cell_value for r in range(16)}
                lines.append(".ic " + " ".join(f"v(xcell{r}.q)={vdd * held[r]} v(xcell{r}.qb)={vdd * (1 - held[r])}"
                                              for r in range(16)))
            else:
                lines += [f"cbl{c} bl{c} 0 {BITLINE_LOAD}", f"cblb{c} blb{c} 0 {BITLINE_LOAD}"]
            if k == column:
                lines.append(f"xpre{c} bl{c} blb{c} pre_n vpre vdd precharge")
            else:
                lines += [f"rbl{c} bl{c} vpre 1g", f"rblb{c} blb{c} vpre 1g"]
        lines.append(f"xmux{b} {' '.join(pairs)} sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n "
                     f"sap{b} san{b} pre_n vpre vdd 0 column_mux")
        data = "d0" if cell_value is not None and b == 0 else "0"
        lines.append(f"xwrite{b} sap{b} san{b} {data} wden vdd 0 write_driver")

    # AMPLIFIERS AND LATCHES
    trims = " ".join(f"trim{n}_{bit}" for n in range(4) for bit in (4, 3, 2, 1, 0))
    lines.append("xcore sap0 san0 sap1 san1 sap2 san2 sap3 san3 tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 "
                 "outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 sae_int " + trims + " tm_b tm_n vdd 0 sa_core")
    for n in range(4):
        lines += [f"xlatch{n} outp{n} outn{n} q{n} vdd 0 output_latch",
                  f"xload{n} qload{n} q{n} vdd 0 sg13g2_inv_1"]

    # Every comparison starts from Q = 0 rather than from whichever state of
    # the latch the operating point finds, which can be its metastable one.
    lines.append(".nodeset " + " ".join(f"v(xlatch{n}.q_b)={vdd} v(xlatch{n}.q_i)=0" for n in range(4)))
    saved = " ".join(f"v(q{n}) v(outp{n}) v(outn{n}) v(xlatch{n}.q_b)" for n in range(4))
    lines += ["", f".save {saved} v(sae_int) v(sap0) v(san0)", ".end", ""]
    return "\n".join(lines)


def probe(name, node, when, vdd):
    """Commands that print NAME = v(NODE) at WHEN, as a fraction of VDD."""
    return [f"meas tran {name}_at find v({node}) at={when:.9g}", f"let {name}_level = {name}_at/{vdd}",
            f'echo "{name} = $&{name}_level"']


def print_cost(*sessions):
    """The comparisons, looks, time points and Newton iterations of the bench's sessions, and its CPU time."""
    cycled = [session for session in sessions if hasattr(session, "comparisons")]
    print(f"comparisons = {sum(session.comparisons for session in cycled)}")
    print(f"later_looks = {sum(session.extensions for session in cycled)}")
    print(f"retried_comparisons = {sum(session.retries for session in cycled)}")
    print(f"time_points = {sum(session.timepoints for session in sessions)}")
    print(f"newton_iterations = {sum(session.iterations for session in sessions)}")
    times = os.times()
    print(f"cpu_s = {times.children_user + times.children_system + times.user:.1f}")


def run_bench(main, name):
    """Run a bench's main and turn its errors into a message and a non-zero exit."""
    try:
        main()
    except (TrimError, RuntimeError, KeyError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)


class Waveforms:
    """The PWL sources of a paused transient, rewritten at every pause.

    ngspice keeps the time of each PWL source's next point and, once a list
    has run out, looks at it again only at the end of the run, so points
    altered in later would be stepped over. At every pause each source gets
    the points of the coming cycle and one more just after the next pause,
    where ngspice reads its list again, rewritten by then.
    """

    def __init__(self, levels, after=0.5e-9):
        self.levels = dict(levels)
        self.after = after

    def commands(self, events, end, running):
        commands = []
        for source, level in self.levels.items():
            points = list(events.get(source, []))
            if points:
                self.levels[source] = points[-1][1]
            points.append((end + self.after, self.levels[source]))
            commands.append(f"alter @{source}[pwl] = [ " + " ".join(f"{t:.12g} {v:.7g}" for t, v in points) + " ]")
        return commands + ["delete all", f"stop when time > {end:.12g}",
                           "resume" if running else f"tran 1n {T_STOP:.4g} 0 {T_MAX_STEP:.4g}"]


class TestModeCycles:
    """Commands of one comparison after another in one transient of the slice deck."""

    attempts = len(T_FIRST_LOOK)

    def __init__(self, head):
        self.vdd = header_vdd(head)
        self.vpre = self.vdd - design_parameter("dvpre")
        self.cold = header_temp(head) < 10
        self.slow = re.search(r"\bmos_ss", head) is not None
        self.restart()

    def restart(self):
        self.time = 0.0           # where the transient pauses
        self.running = False
        self.high = None          # how long SAE has been high at the pause, None in reset
        levels = {f"vt{side}{n}": self.vpre for n in range(4) for side in "pn"}
        levels.update({f"vtrim{n}_{bit}": 0 for n in range(4) for bit in range(5)})
        # The point after each pause is where SAE starts to fall, so the two
        # share one breakpoint.
        self.waves = Waveforms({"vsae": 0, **levels}, after=T_EDGE)

    def _looks(self, when):
        commands = []
        for n in range(4):
            for name, node in (("outp", f"outp{n}"), ("outn", f"outn{n}"), ("latch", f"xlatch{n}.q_b")):
                commands += probe(f"{name}{n}", node, when, self.vdd)
        return commands

    def commands(self, diffs_mv, codes, attempt):
        """SAE falls if high, then one firing with the given differentials and codes up to its first look.

        With diffs_mv None, only the fall, the wait and Q.
        """
        events = {}
        start = self.time
        if self.high is not None:
            fall = self.time + T_EDGE
            events["vsae"] = [(fall, self.vdd), (fall + T_EDGE, 0)]
        rise = start + T_EDGE + T_SETTLE[self.cold]
        fire = diffs_mv is not None
        first = T_FIRST_LOOK[attempt][self.cold] + (T_SLOW_LATER[self.cold] if self.slow and not attempt else 0)
        look = rise + T_EDGE + first
        if fire:
            events.setdefault("vsae", []).extend([(rise, 0), (rise + T_EDGE, self.vdd)])
            for n, (diff, code) in enumerate(zip(diffs_mv, codes)):
                half = diff / 2000.0
                sign, magnitude = code_bits(code)
                targets = {f"vtp{n}": self.vpre + half, f"vtn{n}": self.vpre - half}
                targets.update({f"vtrim{n}_{bit}": self.vdd if value else 0
                                for bit, value in zip((4, 3, 2, 1, 0), [sign] + magnitude)})
                for source, level in targets.items():
                    if level != self.waves.levels[source]:
                        events[source] = [(start + T_EDGE, self.waves.levels[source]), (start + 2 * T_EDGE, level)]
        end = look if fire else rise
        commands = [f"option reltol={RELTOL[attempt]}"] + self.waves.commands(events, end, self.running)

        if self.running:
            for n in range(4):
                commands += probe(f"held{n}", f"q{n}", rise - T_LOOK, self.vdd)
        if fire:
            commands += self._looks(look)
        self.running = True
        self.time = end
        self.high = first if fire else None
        return commands

    def extend(self, attempt):
        """SAE kept high to the next look, or None past the attempt's longest SAE."""
        step = T_LOOK_STEP[self.cold]
        if self.high is None or self.high + step > T_SAE_LIMIT[attempt][self.cold] + 1e-12:
            return None
        look = self.time + step
        commands = [f"option reltol={RELTOL[attempt]}"] + self.waves.commands({}, look, True) + self._looks(look)
        self.time = look
        self.high += step
        return commands
