"""Read slice of bhatrimsense for the trim, offset and column benches."""
import os
import re
from pathlib import Path

from trim import code_bits

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "design.spice"
SA_CORE = ROOT / "cells" / "sa_core.spice"

# Bench source impedances
R_STATIC = "10k"       # static pins (TM, CE, WE, A, TRIM)
R_ANALOG = "1k"        # TPn, TNn and VPRE
COMMON_LOAD = "{25f*wire}"   # mux junctions, wire and the selected bitline, seen from an amplifier input
BITLINE_LOAD = "{4f+8f*wire}"  # 16 access junctions (4 fF) and 40 um of Metal2 (8 fF at wire = 1)

# Comparison timing
# SAE stays high 30 ns (65 ns at 0 C, where SAE_INT is 16 ns late and a few
# mV take up to 40 ns to resolve), and Q is read after SAE falls, once
# SAE_INT is low again, the amplifier has reset and the output latch has
# settled. Within 1 mV of the flip point the amplifier takes up to 100 ns at
# ss_cold, so an undecided comparison is fired again with SAE high 300 ns.
T_SAE_RISE = 1e-9
T_SAE_HIGH = (30e-9, 300e-9)
T_SAE_HIGH_COLD = 65e-9
T_READ_AFTER_SAE = (15e-9, 29e-9)
T_MAX_STEP = 2e-9

# The first attempt runs at reltol 1e-3, which measured within 0.3 mV of 1e-4
# on the same die at tt for half the CPU time. The second attempt, after an
# undecided amplifier or a 'Timestep too small', runs at 1e-4.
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
            lines.append(static(f"trim{n}_{bit}", f"trim{n}_{bit}", 0))

    # SENSE ENABLE
    lines += [f"vsae sae_raw 0 pulse(0 {{vdd}} {T_SAE_RISE:.4g} 1n 1n {T_SAE_HIGH[0]:.4g} 1u)",
              "xbuf_sae sae sae_raw vdd 0 sg13g2_buf_1"]

    # FORCED DIFFERENTIAL
    for n in range(4):
        lines += [f"vtp{n} tp{n}_src 0 {vpre:.7f}", f"rtp{n} tp{n}_src tp{n} {R_ANALOG}",
                  f"vtn{n} tn{n}_src 0 {vpre:.7f}", f"rtn{n} tn{n}_src tn{n} {R_ANALOG}"]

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
    lines += ["", ".save " + " ".join(f"v(q{n})" for n in range(4)) + " v(sae_int) v(sap0) v(san0)", ".end", ""]
    return "\n".join(lines)


def comparison_commands(head, diffs_mv, codes, attempt=0):
    """ngspice commands for one comparison: set TPn, TNn and the trim pins, fire once, report Q."""
    vdd = header_vdd(head)
    vpre = vdd - design_parameter("dvpre")
    cold = header_temp(head) < 10
    high = T_SAE_HIGH_COLD if cold and attempt == 0 else T_SAE_HIGH[attempt]
    read = T_SAE_RISE + high + T_READ_AFTER_SAE[cold or attempt > 0]
    commands = [f"option reltol={RELTOL[attempt]}",
                f"alter @vsae[pulse] = [ 0 {vdd} {T_SAE_RISE:.4g} 1n 1n {high:.4g} 1u ]"]
    for n, (diff, code) in enumerate(zip(diffs_mv, codes)):
        half = diff / 2000.0
        commands += [f"alter vtp{n} dc = {vpre + half:.7f}", f"alter vtn{n} dc = {vpre - half:.7f}"]
        sign, magnitude = code_bits(code)
        for bit, value in zip((4, 3, 2, 1, 0), [sign] + magnitude):
            commands.append(f"alter vtrim{n}_{bit} dc = {vdd if value else 0}")

    # Q is read after SAE has fallen, so a latch that loses its data at the
    # amplifier reset reads as a wrong or undecided comparison.
    commands.append(f"tran 1n {read + 0.5e-9:.4g} 0 {T_MAX_STEP:.4g}")
    for n in range(4):
        commands += [f"meas tran q{n}_end find v(q{n}) at={read:.4g}",
                     f"let decide{n}_value = q{n}_end/{vdd}",
                     f"echo \"decide{n} = $&decide{n}_value\""]
    return commands
