"""Critical column bench: production trim at 25 C and 0.6 V, then reads at a settled 30 mV split."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from read_slice import (TestModeCycles, Waveforms, design_parameter, header, header_vdd, print_cost,  # noqa: E402
                        probe, run_bench, slice_deck)
from trim import CycleSession, NgspicePipe, TrimError, code_bits, find_codes, write_table  # noqa: E402
from trim.log import HIGH, LOW, NUMBER  # noqa: E402

TRIM_TEMP = 25
TRIM_VDD = 0.6
RANGE_MV = 40.0

# READ TIMING
# Each trial writes the opposite data into row 14 (a full swing on the pair)
# and then reads row 15, in one running transient, so the pulse width search
# runs on the very cycle pair that is judged. The wordline pulse starts once
# the mux is on at ss_cold (SELk_N about 29 ns after CLK) and SAE follows the
# end of the pulse by 20 ns, so the split has settled on the bitline and on
# the amplifier inputs. WE and D0 rise 10 ns before the write and fall mid
# low phase after it. The times are those of
# 0.55 V and scale with the clock period of the macro testbenches at higher
# supplies (100 ns at 0.6 V, 60 ns at 0.66 V, against 180 ns).
T_HIGH = 80e-9
T_LOW = 100e-9
T_WRITE_WL = (30e-9, 75e-9)
T_WL_AFTER_CLK = 35e-9
T_SETTLE = 20e-9
T_SAE_HIGH = 40e-9
T_CLK_AFTER_SAE = 5e-9
T_SAMPLE_AFTER_CLK_FALL = 30e-9
T_READ_LOW = 50e-9        # after a read the bitlines carry only the split
T_SETUP = 10e-9           # WE and D0 before the write's CLK rise
T_LOOK = 0.5e-9
EDGE = 1e-9
WL_EDGE = 0.1e-9

TARGET_MV = 30.0
WINDOW_MV = (29.0, 31.0)
AIM_MV = 0.8
WIDTHS = 10         # wordline pulse widths tried at most in each of the two phases
# The search of each corner starts where this bench's first runs landed
# (schematic), with the slope of the split near 30 mV seen there for its
# first secant step. It converges from any start, so a poor seed costs
# trials only.
FIRST_WIDTH = {"tt": 0.42e-9, "ss_cold": 2.6e-9, "ff_hot": 0.18e-9, "sf_cold": 1.32e-9, "fs_hot": 0.44e-9}
FIRST_SLOPE = {"tt": 6.5e11, "ss_cold": 1.2e11, "ff_hot": 6.5e11, "sf_cold": 1.7e11, "fs_hot": 4.5e11}   # mV per second
OTHER_WIDTH = 1e-9
LIVE_MV = 3.0       # a split below this comes from a pulse too short to open the wordline


def period_scale(vdd):
    """The clock period at this supply over the one at 0.55 V, as the macro testbenches use."""
    return 1.0 if vdd < 0.575 else (100 / 180 if vdd < 0.63 else 60 / 180)


class ColumnTrials:
    """Write-then-read trials of the critical column, one after another in one transient."""

    def __init__(self, head, value, code):
        self.vdd = header_vdd(head)
        self.scale = period_scale(self.vdd)
        self.value = value
        self.code = code
        self.restart()

    def restart(self):
        self.time = 0.0
        self.running = False
        self.waves = Waveforms({f"v{name}": 0.0 for name in ("clk", "we", "d0", "wl14", "wl15", "sae")})

    def _pulse(self, name, start, stop, edge=EDGE):
        self.events.setdefault(f"v{name}", []).extend([(start, 0.0), (start + edge, self.vdd), (stop, self.vdd),
                                                       (stop + edge, 0.0)])

    def commands(self, width):
        """One write of the opposite value into row 14, then the read of row 15 with the given pulse."""
        k = self.scale
        start = self.time + EDGE
        write = start + k * T_SETUP
        read = write + k * (T_HIGH + T_LOW)
        wordline = read + k * T_WL_AFTER_CLK
        sae = wordline + width + k * T_SETTLE
        sae_fall = sae + EDGE + k * T_SAE_HIGH
        clk_fall = sae_fall + k * T_CLK_AFTER_SAE
        sample = clk_fall + EDGE + k * T_SAMPLE_AFTER_CLK_FALL
        end = clk_fall + EDGE + k * T_READ_LOW

        # WE and D0 move mid low phase, before and after the write cycle
        self.events = {}
        self._pulse("we", start, write + k * (T_HIGH + T_LOW / 2))
        if self.value == 0:
            self._pulse("d0", start, write + k * (T_HIGH + T_LOW / 2))
        self._pulse("clk", write, write + k * T_HIGH)
        self._pulse("wl14", write + k * T_WRITE_WL[0], write + k * T_WRITE_WL[1])
        self._pulse("clk", read, clk_fall)
        self._pulse("wl15", wordline, wordline + width, WL_EDGE)
        self._pulse("sae", sae, sae_fall)

        commands = []
        if not self.running:
            commands += ["alter vtm dc = 0"]
            sign, magnitude = code_bits(self.code)
            for bit, level in zip((4, 3, 2, 1, 0), [sign] + magnitude):
                commands.append(f"alter @vtrim0_{bit}[pwl] = [ 0 {self.vdd if level else 0} ]")
        commands += self.waves.commands(self.events, end, self.running)

        # The split is taken where SAE_INT crosses half supply, the outputs
        # just before SAE falls and Q once CLK has fallen.
        commands += [f"meas tran enable when v(sae_int)={self.vdd / 2} rise=1 td={read:.9g}",
                     "meas tran input_p find v(sap0) at=$&enable",
                     "meas tran input_n find v(san0) at=$&enable",
                     "let split_mv = 1000*(input_p-input_n)",
                     'echo "split_mv = $&split_mv"']
        for name, node, when in (("outp0", "outp0", sae_fall - T_LOOK), ("outn0", "outn0", sae_fall - T_LOOK),
                                 ("decide0", "q0", sample)):
            commands += probe(name, node, when, self.vdd)
        self.running = True
        self.time = end
        return commands


def parse_trial(text):
    """Split at SAE_INT in mV, and the value read: 1, 0, or None where the amplifier had not resolved."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if "Error" in line or "error:" in line or "Timestep too small" in line:
            raise TrimError(f"ngspice error on log line {number}: {line.strip()}")
        match = re.match(r"^(split_mv|outp0|outn0|decide0) = (.*)$", line)
        if not match:
            continue
        if not NUMBER.fullmatch(match.group(2).strip()):
            raise TrimError(f"{match.group(1)} on log line {number} is not a number: {match.group(2)!r}")
        if match.group(1) in values:
            raise TrimError(f"{match.group(1)} is reported twice")
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in ("split_mv", "outp0", "outn0", "decide0") if name not in values]
    if missing:
        raise TrimError("a read printed no " + ", ".join(missing))

    # A read counts only where the amplifier parted its outputs to the rails
    # and Q followed them; anything else is a read error, never a guess.
    outp, outn, q = values["outp0"], values["outn0"], values["decide0"]
    if outp > HIGH and outn < LOW and q > HIGH:
        result = 1
    elif outp < LOW and outn > HIGH and q < LOW:
        result = 0
    else:
        result = None
    return values["split_mv"], result


class ColumnSession(NgspicePipe):
    """The critical column slice at the corner; each call is one write-then-read trial."""

    def __init__(self, head, value, code, workdir):
        self.trials = ColumnTrials(head, value, code)
        self.count = 0
        self.retries = 0
        super().__init__(slice_deck(head, cell_value=value), workdir)

    def start(self):
        super().start()
        self.trials.restart()

    def __call__(self, width):
        # A transient that stops is started again from a new operating point,
        # once, at reltol 1e-4.
        self.count += 1
        name = f"trial{self.count:03d}"
        try:
            return parse_trial(self.send(self.trials.commands(width), name))
        except TrimError:
            self.retries += 1
            self.start()
            return parse_trial(self.send(["option reltol=1e-4"] + self.trials.commands(width), f"{name}.retry1"))


def search_width(trial, start, slope=None, sign=1):
    """Wordline pulse width whose split at SAE_INT is within AIM_MV of 30 mV.

    trial(width) runs one write-then-read and returns (split_mv, value), and
    sign is that of the split the stored value gives (+1 for 1). At 85 C the
    other cells' leakage can part the pair the wrong way under a short pulse,
    which counts as a pulse too short. Below some width the kit buffer on the
    wordline swallows the pulse, and beyond it the split rises steeply and
    then flattens. Once widths on both sides of 30 mV are known, the next one
    is interpolated between the nearest two, or halfway where the same side
    came back twice running. Before that a secant step is taken through the
    last two live trials, or with a slope (mV per second) from an earlier
    search or the corner's seed, and the width is doubled (or halved) where
    neither is known. Returns the last width tried, which is the judged read,
    with its trial's result and the slope last seen.
    """
    below, above = None, None          # (width, split) nearest to 30 mV on each side
    sides = []
    live = []                          # (width, split) of trials that opened the wordline
    width = start
    for _ in range(2 * WIDTHS):
        result = trial(width)
        split = sign * result[0]
        if abs(split - TARGET_MV) <= AIM_MV:
            return width, result, slope
        if split < TARGET_MV:
            below = (width, split) if below is None or width > below[0] else below
        else:
            above = (width, split) if above is None or width < above[0] else above
        sides.append(split < TARGET_MV)
        if split >= LIVE_MV:
            live.append((width, split))
            if len(live) >= 2 and live[-1][0] != live[-2][0]:
                secant = (live[-1][1] - live[-2][1]) / (live[-1][0] - live[-2][0])
                slope = secant if secant > 0 else slope

        if below is not None and above is not None:
            (w_low, s_low), (w_high, s_high) = below, above
            slope = (s_high - max(s_low, 0.0)) / (w_high - w_low)
            if len(sides) >= 3 and sides[-1] == sides[-2] == sides[-3]:
                width = (w_low + w_high) / 2
            else:
                width = w_low + (TARGET_MV - max(s_low, 0.0)) / slope
        elif slope is not None and slope > 0 and split >= LIVE_MV:
            width = min(max(width + (TARGET_MV - split) / slope, width / 2), 2 * width)
        else:
            width = 2 * width if split < TARGET_MV else width / 2
    raise TrimError(f"no wordline pulse gave {TARGET_MV} +- {AIM_MV} mV within {2 * WIDTHS} trials")


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    step_mv = design_parameter("sa_trim_step") * 1000

    # TRIM AT 25 C AND 0.6 V
    trim_head = header(temp=TRIM_TEMP, vdd=TRIM_VDD)
    with CycleSession(slice_deck(trim_head, cell_value=1), TestModeCycles(trim_head), work / "trim") as at_trim:
        results = find_codes(at_trim, step_mv, RANGE_MV)
        at_trim.confirm()
    write_table(work / "trim_table.csv", results)
    code = results[0].code

    # READS AT THE CORNER
    head = header()
    errors = 0
    outside = []
    corner = os.environ["SIGNOFF_CORNER"]
    width, slope = FIRST_WIDTH.get(corner, OTHER_WIDTH), FIRST_SLOPE.get(corner)
    reads = []
    for value in (1, 0):
        # The second value starts its search from the first one's pulse and slope.
        with ColumnSession(head, value, code, work / f"read{value}") as session:
            width, (split, result), slope = search_width(session, width, slope, 1 if value else -1)
        reads.append(session)
        split = split if value else -split
        errors += result != value
        print(f"split_at_enable_mv = {split:.2f}")
        print(f"wordline_pulse_ns = {width * 1e9:.3f}")
        if not WINDOW_MV[0] <= split <= WINDOW_MV[1]:
            outside.append(f"{split:.2f} mV reading {value}")
    print(f"trim_code = {code}")
    print(f"read_errors = {errors}")
    print(f"trials = {sum(session.count for session in reads)}")
    print(f"restarted_trials = {sum(session.retries for session in reads)}")
    print_cost(at_trim, *reads)
    if outside:
        print(f"column: error: split at SAE_INT outside {WINDOW_MV[0]} to {WINDOW_MV[1]} mV: " + ", ".join(outside),
              file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_bench(main, "column")
