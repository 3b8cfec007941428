"""Model bench: the model's mismatch-only offset spread at the corner, and one die's offset on transistors."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from read_slice import TestModeCycles, design_parameter, header, header_temp, header_vdd, print_cost, run_bench, slice_deck  # noqa: E402
from trim import AMPLIFIERS, CycleSession, OutOfRange, bisect  # noqa: E402
from model import amplifier  # noqa: E402
from model.netlist import ModelError  # noqa: E402

# The untrimmed flip point of amplifier 0, 0.75 mV bins over +-24 mV, or
# 0.75 mV over +-48 mV for a die beyond that.
RANGE_MV = (24.0, 48.0)
STEPS = (6, 7)


def untrimmed(work, head):
    with CycleSession(slice_deck(head), TestModeCycles(head), work / "transistors") as session:
        try:
            found = bisect(session, [0] * AMPLIFIERS, -RANGE_MV[0], RANGE_MV[0], STEPS[0])
        except OutOfRange:
            found = bisect(session, [0] * AMPLIFIERS, -RANGE_MV[1], RANGE_MV[1], STEPS[1])
        session.confirm()
    return found[0], session


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    head = header()
    vdd = header_vdd(head)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        prediction = amplifier.predict(head, netlist, vdd, design_parameter("dvpre"), header_temp(head) < 10,
                                       work / "model")
    except ModelError as error:
        raise RuntimeError(str(error)) from error
    offset_mv, session = untrimmed(work, head)
    sigma_mv = prediction.sigma * 1e3

    print(f"untrimmed_mv = {offset_mv:.3f}")
    print(f"sigma_mv = {sigma_mv:.3f}")
    print(f"normalised_offset = {offset_mv / sigma_mv:.4f}")
    for name, term in prediction.terms.items():
        print(f"term_{name}_mv = {term * 1e3:.3f}")
    for name, value in prediction.sensitivities.items():
        if not name.startswith("time"):
            print(f"sensitivity_{name} = {value:.4f}")
    print(f"latch_slope_mv = {prediction.slope * 1e3:.2f}")
    print(f"latch_attenuation = {prediction.attenuation:.4f}")
    print_cost(session)


if __name__ == "__main__":
    run_bench(main, "model")
