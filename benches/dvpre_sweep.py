import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import read_slice  # noqa: E402
from read_slice import design_parameter, header, header_temp, header_vdd, print_cost, run_bench  # noqa: E402
from agreement import untrimmed  # noqa: E402
from model import amplifier, sensitivity  # noqa: E402


def setting(name):
    text = os.environ.get(name, "").strip()
    try:
        return float(text)
    except ValueError:
        raise RuntimeError(f"{name} must be a number of the sweep, got {text!r}") from None


def design_copy(folder, dvpre, alpha):
    text = read_slice.DESIGN.read_text()
    for name, value in (("dvpre", f"{dvpre:.4f}"), ("sa_alpha", f"{alpha:g}")):
        text, count = re.subn(rf"^\.param\s+{name}\s*=\s*\S+[ \t]*$", f".param {name}={value}", text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{read_slice.DESIGN} has {count} lines .param {name}, expected one")
    path = folder / "design.spice"
    path.write_text(text)
    return path


def main():
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    dvpre = setting("SWEEP_DVPRE")
    alpha = setting("SWEEP_ALPHA")
    mode = os.environ.get("SWEEP_TRANSISTORS", "").strip()
    if mode not in ("", "0", "1"):
        raise RuntimeError(f"SWEEP_TRANSISTORS must be 1 or unset, got {mode!r}")

    # Both the slice deck and its cycle timing read DVPRE and the sizes
    # through read_slice.DESIGN, so it is pointed at the copy for this process.
    read_slice.DESIGN = design_copy(work, dvpre, alpha)
    print(f"dvpre_mv = {design_parameter('dvpre') * 1e3:.1f}")
    print(f"alpha = {design_parameter('sa_alpha'):g}")

    head = header()
    vdd = header_vdd(head)
    if not 0 <= dvpre < vdd or alpha <= 0:
        raise RuntimeError(f"no sweep point at DVPRE {dvpre} V and alpha {alpha} with VDD {vdd} V")
    if mode == "1":
        offset_mv, session = untrimmed(work, head)
        print(f"untrimmed_mv = {offset_mv:.3f}")
        print_cost(session)
        return

    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    prediction = amplifier.predict(head, netlist, vdd, dvpre, header_temp(head) < 10, work / "model",
                                   design=read_slice.DESIGN)
    print(f"sigma_mv = {prediction.sigma * 1e3:.3f}")
    for name, term in prediction.terms.items():
        print(f"term_{name}_mv = {term * 1e3:.3f}")
    print(f"growth_ns = {(prediction.sensitivities['time'] - sensitivity.T_RISE) * 1e9:.2f}")
    print(f"latch_attenuation = {prediction.attenuation:.4f}")
    times = os.times()
    print(f"cpu_s = {times.children_user + times.children_system + times.user:.1f}")


if __name__ == "__main__":
    run_bench(main, "dvpre_sweep")
