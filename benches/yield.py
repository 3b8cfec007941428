import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from read_slice import design_parameter, header, header_temp, header_vdd, run_bench  # noqa: E402
from model import amplifier, equations  # noqa: E402
from model.noise import input_noise  # noqa: E402

SPLITS_MV = range(5, 41)
TARGET = 1e-6           # read failure probability the split is quoted at
COLUMNS = ("corner", "split_mv", "sigma_mv", "trim_step_mv", "noise_estimate_uv", "fail_untrimmed", "fail_trimmed")


def split_at(failure, target=TARGET, high=0.5):
    """The split in V at which a falling failure curve reaches TARGET, by bisection."""
    low = 0.0
    if failure(high) > target:
        raise RuntimeError(f"read failure is still above {target:g} at a {high * 1e3:.0f} mV split")
    for _ in range(60):
        middle = (low + high) / 2
        if failure(middle) > target:
            low = middle
        else:
            high = middle
    return high


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    head = header()
    vdd = header_vdd(head)
    dvpre = design_parameter("dvpre")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # MODEL AND NOISE
    prediction = amplifier.predict(head, netlist, vdd, dvpre, header_temp(head) < 10, work / "model")
    noise, figures = input_noise(head, netlist, vdd, dvpre, work / "noise")
    sigma = prediction.sigma
    step = abs(prediction.sensitivities["trim_step"])

    def untrimmed(split):
        return equations.read_failure_untrimmed(split, sigma, noise)

    def trimmed(split):
        return equations.read_failure_trimmed(split, step, noise)

    # FIGURES
    print(f"sigma_mv = {sigma * 1e3:.3f}")
    print(f"trim_step_mv = {step * 1e3:.3f}")
    print(f"noise_estimate_uv = {noise * 1e6:.1f}")
    print(f"noise_window_ns = {figures['integration_time'] * 1e9:.3f}")
    print(f"noise_bandwidth_mhz = {figures['bandwidth'] * 1e-6:.1f}")
    print(f"noise_hold_mv = {figures['hold_level'] * 1e3:.1f}")
    print(f"noise_floor_nv = {figures['density_floor'] * 1e9:.2f}")
    rows = []
    for split_mv in SPLITS_MV:
        failure = (untrimmed(split_mv * 1e-3), trimmed(split_mv * 1e-3))
        print(f"fail_untrimmed_{split_mv}mv = {failure[0]:.4e}")
        print(f"fail_trimmed_{split_mv}mv = {failure[1]:.4e}")
        rows.append({"corner": corner, "split_mv": split_mv, "sigma_mv": f"{sigma * 1e3:.3f}",
                     "trim_step_mv": f"{step * 1e3:.3f}", "noise_estimate_uv": f"{noise * 1e6:.1f}",
                     "fail_untrimmed": f"{failure[0]:.4e}", "fail_trimmed": f"{failure[1]:.4e}"})
    print(f"split_untrimmed_1ppm_mv = {split_at(untrimmed) * 1e3:.2f}")
    print(f"split_trimmed_1ppm_mv = {split_at(trimmed) * 1e3:.2f}")

    # TABLE
    with (work / "yield.csv").open("w", newline="") as stream:
        writer = csv.DictWriter(stream, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)

    times = os.times()
    print(f"cpu_s = {times.children_user + times.children_system + times.user:.1f}")


if __name__ == "__main__":
    run_bench(main, "yield")
