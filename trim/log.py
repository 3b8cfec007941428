import re

from trim.common import AMPLIFIERS, TrimError

DECIDE_LINE = re.compile(r"^\s*decide(\d+)\s*=(.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
HIGH = 0.8  # fraction of VDD
LOW = 0.2


def parse_decisions(text: str, count: int = AMPLIFIERS) -> list[int]:
    """Read decide0.. lines from an ngspice log and turn them into 0/1 decisions."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if "Error" in line or "error:" in line:
            raise TrimError(f"ngspice error on log line {number}: {line.strip()}")

        match = DECIDE_LINE.match(line)
        if not match:
            continue
        amplifier = int(match.group(1))
        raw = match.group(2).strip()
        if not NUMBER.fullmatch(raw):
            raise TrimError(f"decide{amplifier} on log line {number} is not a number: {raw!r}")
        if amplifier >= count:
            raise TrimError(f"log line {number} reports decide{amplifier}, but only {count} amplifiers are expected")
        value = float(raw)
        if amplifier in values and values[amplifier] != value:
            raise TrimError(f"decide{amplifier} is reported twice with different values ({values[amplifier]} and {value})")
        values[amplifier] = value

    missing = [amplifier for amplifier in range(count) if amplifier not in values]
    if missing:
        names = ", ".join(f"decide{amplifier}" for amplifier in missing)
        raise TrimError(f"log has no {names}")

    decisions = []
    for amplifier in range(count):
        value = values[amplifier]
        if value > HIGH:
            decisions.append(1)
        elif value < LOW:
            decisions.append(0)
        else:
            raise TrimError(f"amplifier {amplifier} is undecided (decide{amplifier} = {value})")
    return decisions


class Undecided(TrimError):
    """An amplifier whose outputs had not parted to the rails, or whose latch had not followed, when it was read."""

    def __init__(self, message, held=None):
        super().__init__(message)
        self.held = held


CYCLE_LINE = re.compile(r"^\s*(outp|outn|held|latch)(\d+)\s*=(.*)$")


def parse_cycle(text: str, count: int = AMPLIFIERS, outputs: bool = True,
                latch: bool = False) -> tuple[list[int], list[int] | None]:
    """Decisions of one sense-enable cycle, and what Q held of the cycle before, from a log.

    outpN and outnN are the amplifier outputs while SAE is still high, heldN is
    Q just before this cycle fired, all as fractions of VDD. An amplifier
    counts as decided only when one output is above HIGH and the other below
    LOW; anything else raises Undecided, never a guess. With latch True the
    log also gives latchN, the output latch's q_b at the same time, which must
    already be low for a 1 and high for a 0, since the latch keeps only what
    it took before SAE falls. held is None where the log has no held lines,
    and a Q between LOW and HIGH is an error. With outputs False the log holds
    held lines alone. An Undecided error carries the held values read.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if "Error" in line or "error:" in line or "Timestep too small" in line:
            raise TrimError(f"ngspice error on log line {number}: {line.strip()}")
        match = CYCLE_LINE.match(line)
        if not match:
            continue
        name, amplifier, raw = match.group(1), int(match.group(2)), match.group(3).strip()
        if not NUMBER.fullmatch(raw):
            raise TrimError(f"{name}{amplifier} on log line {number} is not a number: {raw!r}")
        if amplifier >= count:
            raise TrimError(f"log line {number} reports amplifier {amplifier}, but only {count} are expected")
        if (name, amplifier) in values:
            raise TrimError(f"{name}{amplifier} is reported twice")
        values[(name, amplifier)] = float(raw)

    names = (("outp", "outn", "latch") if latch else ("outp", "outn")) if outputs else ("held",)
    missing = [f"{name}{n}" for n in range(count) for name in names if (name, n) not in values]
    if missing:
        raise TrimError("log has no " + ", ".join(missing))
    held_lines = [n for n in range(count) if ("held", n) in values]
    if held_lines and len(held_lines) != count:
        raise TrimError(f"log has held lines for amplifiers {held_lines} only")

    held = None
    if held_lines:
        held = []
        for n in range(count):
            q = values[("held", n)]
            if LOW <= q <= HIGH:
                raise TrimError(f"amplifier {n}: Q at {q:.3f} of VDD before the next firing")
            held.append(int(q > HIGH))

    decisions = []
    for n in range(count if outputs else 0):
        outp, outn = values[("outp", n)], values[("outn", n)]
        if outp > HIGH and outn < LOW:
            decisions.append(1)
        elif outp < LOW and outn > HIGH:
            decisions.append(0)
        else:
            raise Undecided(f"amplifier {n} had not resolved (outp {outp:.3f}, outn {outn:.3f} of VDD)", held)
        if latch:
            state = values[("latch", n)]
            if not (state < LOW if decisions[-1] else state > HIGH):
                raise Undecided(f"amplifier {n} decided {decisions[-1]}, its latch had not followed "
                                f"(q_b {state:.3f} of VDD)", held)
    return decisions, held
