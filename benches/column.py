"""Critical column bench: production trim at 25 C and 0.6 V, then reads at a settled 30 mV split."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from read_slice import comparison_commands, design_parameter, header, header_vdd, slice_deck  # noqa: E402
from trim import NgspiceSession, TrimError, code_bits, find_codes, write_table  # noqa: E402

TRIM_TEMP = 25
TRIM_VDD = 0.6
RANGE_MV = 40.0

# READ TIMING
# One write of the opposite data into row 14 (a full swing on the pair), a
# 100 ns precharge, then the read of row 15. The wordline pulse starts once
# the mux is on at ss_cold (SELk_N about 29 ns after CLK) and SAE follows the
# end of the pulse by 20 ns, so the split has settled on the bitline and on
# the amplifier inputs.
T_CLK = 5e-9
T_HIGH = 80e-9
T_LOW = 100e-9
T_WRITE_WL = (30e-9, 75e-9)
T_WL_AFTER_CLK = 35e-9
T_SETTLE = 20e-9
T_SAE_HIGH = 60e-9
T_SAMPLE_AFTER_CLK_FALL = 30e-9
T_ENABLE_WAIT = 25e-9   # SAE to SAE_INT is about 16 ns at ss_cold

TARGET_MV = 30.0
WINDOW_MV = (29.0, 31.0)
AIM_MV = 0.5
WIDTHS = 10         # wordline pulse widths tried at most in each of the two phases
FIRST_WIDTH = 0.3e-9


def pwl(points):
    return "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


def pulse(vdd, start, stop, edge=1e-9):
    return [(0, 0), (start, 0), (start + edge, vdd), (stop + edge, vdd), (stop + 2 * edge, 0)]


def read_commands(head, value, width, code, write_first=True):
    """Read row 15 with a wordline pulse of the given width, after writing the opposite value into row 14.

    Without the write the transient stops once SAE_INT is up, which is all the
    pulse width search needs.
    """
    vdd = header_vdd(head)
    read_clk = T_CLK + T_HIGH + T_LOW if write_first else T_CLK
    wl_start = read_clk + T_WL_AFTER_CLK
    sae = wl_start + width + T_SETTLE
    clk_fall = sae + T_SAE_HIGH + 5e-9
    sample = clk_fall + T_SAMPLE_AFTER_CLK_FALL
    mid_low = T_CLK + T_HIGH + T_LOW / 2
    opposite = vdd * (1 - value)
    clock = [(0, 0), (read_clk, 0), (read_clk + 1e-9, vdd), (clk_fall, vdd), (clk_fall + 1e-9, 0)]
    if write_first:
        clock = pulse(vdd, T_CLK, T_CLK + T_HIGH) + clock[1:]
        write = [f"alter @vwe[pwl] = {pwl([(0, vdd), (mid_low, vdd), (mid_low + 1e-9, 0)])}",
                 f"alter @vd0[pwl] = {pwl([(0, opposite), (mid_low, opposite), (mid_low + 1e-9, 0)])}",
                 f"alter @vwl14[pwl] = {pwl(pulse(vdd, T_CLK + T_WRITE_WL[0], T_CLK + T_WRITE_WL[1]))}"]
    else:
        write = [f"alter @vwe[pwl] = {pwl([(0, 0), (1e-9, 0)])}", f"alter @vd0[pwl] = {pwl([(0, 0), (1e-9, 0)])}",
                 f"alter @vwl14[pwl] = {pwl([(0, 0), (1e-9, 0)])}"]
    commands = ["alter vtm dc = 0", f"alter @vclk[pwl] = {pwl(clock)}", *write,
                f"alter @vwl15[pwl] = {pwl(pulse(vdd, wl_start, wl_start + width, 0.1e-9))}",
                f"alter @vsae[pulse] = [ 0 {vdd} {sae:.6g} 1n 1n {T_SAE_HIGH:.6g} 1u ]"]
    sign, magnitude = code_bits(code)
    for bit, level in zip((4, 3, 2, 1, 0), [sign] + magnitude):
        commands.append(f"alter vtrim0_{bit} dc = {vdd if level else 0}")
    stop = sample + 1e-9 if write_first else sae + T_ENABLE_WAIT
    commands += [f"tran 1n {stop:.6g} 0 2n",
                 f"meas tran enable when v(sae_int)={vdd / 2} rise=1",
                 "meas tran input_p find v(sap0) at=$&enable",
                 "meas tran input_n find v(san0) at=$&enable",
                 "let split_mv = 1000*(input_p-input_n)",
                 'echo "split_mv = $&split_mv"']
    if write_first:
        commands += [f"meas tran q0_end find v(q0) at={sample:.6g}",
                     f"let decide0_value = q0_end/{vdd}",
                     'echo "decide0 = $&decide0_value"']
    return commands


def read(session, head, value, width, code, write_first=True):
    """Split at SAE_INT in mV, and Q over VDD after a full read (None without the write and Q).

    A transient that stops on 'Timestep too small' at reltol 1e-3 is run once
    more at 1e-4, as the trim comparisons are.
    """
    commands = read_commands(head, value, width, code, write_first)
    text = session.run(["option reltol=1e-3"] + commands)
    if "Timestep too small" in text:
        text = session.run(["option reltol=1e-4"] + commands)
    return parse_read(text, write_first)


def parse_read(text, with_q=True):
    split = re.findall(r"^split_mv = (\S+)$", text, re.M)
    decide = re.findall(r"^decide0 = (\S+)$", text, re.M)
    if "Error" in text or "error:" in text or len(split) != 1 or len(decide) != (1 if with_q else 0):
        raise TrimError("a read gave no split at SAE_INT, or no Q, or an ngspice error")
    try:
        return float(split[0]), float(decide[0]) if with_q else None
    except ValueError as error:
        raise TrimError(f"a read printed something other than a number: {error}") from error


def calibrated_read(head, value, code, folder, start=None):
    """Find the wordline pulse that leaves 30 mV across the amplifier inputs at SAE_INT, and read with it.

    The pulse width is bracketed by doubling, then narrowed by regula falsi
    with the Illinois correction; the split is steep in the width at fast
    corners (about 0.2 mV/ps at tt), so bisection alone would take longer.
    The search runs on the read cycle alone, since the split depends on the
    cell current and the loads and not on the write before it; the reported
    read then repeats it after the write of the opposite value.
    """
    with NgspiceSession(slice_deck(head, cell_value=value), None, folder) as session:
        width = search_width(session, head, value, code, start or FIRST_WIDTH)
        split, decide = read(session, head, value, width, code, write_first=True)
        return abs(split), decide, width


def search_width(session, head, value, code, start):
    """Wordline pulse width whose split at SAE_INT is within AIM_MV of 30 mV, on the read cycle alone."""
    def error(width):
        split, _ = read(session, head, value, width, code, write_first=False)
        return abs(split) - TARGET_MV

    # BRACKET
    low, f_low = 0.0, -TARGET_MV
    width = start
    for _ in range(WIDTHS):
        f_width = error(width)
        if abs(f_width) <= AIM_MV:
            return width
        if f_width > 0:
            break
        low, f_low = width, f_width
        width *= 2
    else:
        return width
    high, f_high = width, f_width

    # REGULA FALSI, ILLINOIS
    side = 0
    for _ in range(WIDTHS):
        width = high - f_high * (high - low) / (f_high - f_low)
        f_width = error(width)
        if abs(f_width) <= AIM_MV:
            break
        if f_width > 0:
            high, f_high = width, f_width
            if side == 1:
                f_low /= 2
            side = 1
        else:
            low, f_low = width, f_width
            if side == -1:
                f_high /= 2
            side = -1
    return width


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    step_mv = design_parameter("sa_trim_step") * 1000

    # TRIM AT 25 C AND 0.6 V
    trim_head = header(temp=TRIM_TEMP, vdd=TRIM_VDD)
    builder = lambda diffs, codes, attempt: comparison_commands(trim_head, diffs, codes, attempt)  # noqa: E731
    with NgspiceSession(slice_deck(trim_head, cell_value=1), builder, work / "trim", attempts=2) as at_trim:
        results = find_codes(at_trim, step_mv, RANGE_MV)
    write_table(work / "trim_table.csv", results)
    code = results[0].code

    # READS AT THE CORNER
    head = header()
    errors = 0
    outside = []
    width = None
    for value in (1, 0):
        # The second value starts its search from the first one's pulse.
        split, decide, width = calibrated_read(head, value, code, work / f"read{value}", width and width * 0.9)
        if decide > 0.8:
            result = 1
        elif decide < 0.2:
            result = 0
        else:
            result = None
        errors += result != value
        print(f"split_at_enable_mv = {split:.2f}")
        print(f"wordline_pulse_ns = {width * 1e9:.3f}")
        if not WINDOW_MV[0] <= split <= WINDOW_MV[1]:
            outside.append(f"{split:.2f} mV reading {value}")
    print(f"trim_code = {code}")
    print(f"read_errors = {errors}")
    if outside:
        print(f"column: error: split at SAE_INT outside {WINDOW_MV[0]} to {WINDOW_MV[1]} mV: " + ", ".join(outside),
              file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (TrimError, RuntimeError, KeyError) as error:
        print(f"column: error: {error}", file=sys.stderr)
        sys.exit(1)
