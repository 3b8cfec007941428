"""Untrimmed offset of the extracted sa_core alone, with the loads that a read puts on it."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from read_slice import (COMMON_LOAD, R_ANALOG, R_STATIC, TestModeCycles, design_parameter, header,  # noqa: E402
                        header_vdd, print_cost, run_bench, static)
from trim import AMPLIFIERS, CycleSession, bisect  # noqa: E402

OUTPUT_LATCH = Path(__file__).resolve().parent.parent / "cells" / "output_latch.spice"
RANGE_MV = 40.0
STEPS = 8   # 80 mV / 2^8 = 0.31 mV resolution

def core_deck(head):
    """The core in test mode: TPn and TNn through 1 kohm and the test gates, mux node loads, output latches."""
    vdd = header_vdd(head)
    vpre = vdd - design_parameter("dvpre")
    # The output latches are loads here, so their schematic is included
    # directly and the row judges the drawn core alone.
    lines = ["* sa_core alone with its read loads", head, f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {OUTPUT_LATCH}", ".option method=gear reltol=1e-3 noopiter", ""]

    # SUPPLY AND STATIC PINS
    # tm_b and tm_n stand at the levels the control holds in test mode.
    lines += ["vdd vdd 0 {vdd}", static("tm_b", "tm_b", "{vdd}"), static("tm_n", "tm_n", 0)]
    for n in range(AMPLIFIERS):
        for bit in (4, 3, 2, 1, 0):
            lines += [f"vtrim{n}_{bit} trim{n}_{bit}_src 0 pwl(0 0)", f"rtrim{n}_{bit} trim{n}_{bit}_src trim{n}_{bit} {R_STATIC}"]

    # SENSE ENABLE
    # SAE_INT comes from a kit buffer whose output stage (4.5 um PMOS, 3.0 um
    # NMOS) matches the last stage of the control. The comparisons are the
    # cycles of the offset bench (TestModeCycles), which drive these sources.
    lines += ["vsae sae_raw 0 pwl(0 0)", "xbuf_sae sae_int sae_raw vdd 0 sg13g2_buf_4"]

    # FORCED DIFFERENTIAL AND MUX NODE LOADS
    for n in range(AMPLIFIERS):
        lines += [f"vtp{n} tp{n}_src 0 pwl(0 {vpre:.7f})", f"rtp{n} tp{n}_src tp{n} {R_ANALOG}",
                  f"vtn{n} tn{n}_src 0 pwl(0 {vpre:.7f})", f"rtn{n} tn{n}_src tn{n} {R_ANALOG}",
                  f"csap{n} sap{n} 0 {COMMON_LOAD}", f"csan{n} san{n} 0 {COMMON_LOAD}"]

    # CORE AND LATCHES
    trims = " ".join(f"trim{n}_{bit}" for n in range(AMPLIFIERS) for bit in (4, 3, 2, 1, 0))
    lines.append("xcore sap0 san0 sap1 san1 sap2 san2 sap3 san3 tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 "
                 "outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 sae_int " + trims + " tm_b tm_n vdd 0 sa_core")
    for n in range(AMPLIFIERS):
        lines += [f"xlatch{n} outp{n} outn{n} q{n} vdd 0 output_latch",
                  f"xload{n} qload{n} q{n} vdd 0 sg13g2_inv_1"]
    saved = " ".join(f"v(q{n}) v(outp{n}) v(outn{n}) v(xlatch{n}.q_b)" for n in range(AMPLIFIERS))
    lines += ["", f".save {saved} v(sae_int)", ".end", ""]
    return "\n".join(lines)


def main():
    head = header()
    work = Path(os.environ["SIGNOFF_DIR"])
    with CycleSession(core_deck(head), TestModeCycles(head), work / "core") as session:
        untrimmed = bisect(session, [0] * AMPLIFIERS, -RANGE_MV, RANGE_MV, STEPS)
        session.confirm()
    print(f"untrimmed_mv = {untrimmed[0]:.3f}")
    print_cost(session)


if __name__ == "__main__":
    run_bench(main, "core_offset")
