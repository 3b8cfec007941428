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
