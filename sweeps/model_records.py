import csv
import os
import re
import sys

import sweep

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
THD_CSV = os.path.join(sweep.ROOT, "build", "model", "thd_amplitude.csv")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([a-z_0-9]+) = ({NUMBER})$")
AMPLITUDE = re.compile(r"^model_thd_(\d+)mv_dbc$")
TEMPERATURES = [("cold", -40), ("room", 27), ("hot", 85)]
TARGET_KHZ = 1000


def figures(run, bench, corner):
    """The figure lines that the bench printed at one corner, from its own log."""
    path = os.path.join(sweep.ROOT, run.out, "spec", bench, corner, "command.log")
    if not os.path.exists(path):
        sys.exit(f"model_records: no {os.path.relpath(path, sweep.ROOT)} (exit status {run.status})")
    found = {}
    with open(path) as log:
        for line in log:
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def thd():
    run = sweep.simulate("sweeps/model.toml", ["model_thd"], "build/sweeps/model_thd/run",
                         "--corner", ",".join(CORNERS))
    lines, table = [], []
    for corner in CORNERS:
        found = figures(run, "model_thd", corner)
        points = sorted((int(AMPLITUDE.match(name).group(1)), value)
                        for name, value in found.items() if AMPLITUDE.match(name))
        if not points or "model_f0_khz" not in found:
            sys.exit(f"model_records: the model printed no thd at {corner}")
        lines += [[corner, amplitude, value] for amplitude, value in points]
        table.append([corner, sweep.number(found["model_f0_khz"]), *(f"{value:.1f}" for _, value in points)])
        amplitudes = [amplitude for amplitude, _ in points]

    os.makedirs(os.path.dirname(THD_CSV), exist_ok=True)
    with open(THD_CSV, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["corner", "amplitude_mv", "thd_dbc"])
        writer.writerows(lines)
    print(f"thd table written to {os.path.relpath(THD_CSV, sweep.ROOT)}")

    title = "THD at f0 on the Verilog-A model against the input amplitude, 1 MHz code"
    header = ["corner", "model f0 (kHz)", *(f"{amplitude} mV (dBc)" for amplitude in amplitudes)]
    sweep.publish("model_thd", [sweep.heading(run, title), sweep.markdown(header, table), sweep.verdicts(run)])
    return sweep.status(run)


def trim():
    run = sweep.simulate("sweeps/model.toml", ["model_trim"], "build/sweeps/model_trim/run",
                         "--corner", ",".join(CORNERS))
    table = []
    for corner in CORNERS:
        found = figures(run, "model_trim", corner)
        names = ["model_code", *(f"model_f0_{name}_khz" for name, _ in TEMPERATURES)]
        if any(name not in found for name in names):
            sys.exit(f"model_records: the trim on the model printed no table at {corner}")
        f0 = [found[f"model_f0_{name}_khz"] for name, _ in TEMPERATURES]
        error = max(abs(value / TARGET_KHZ - 1) * 100 for value in f0)
        table.append([corner, int(found["model_code"]), *(f"{value:.1f}" for value in f0), f"{error:.2f}"])

    title = "Trim at 27 C on the Verilog-A model, then f0 at the picked code over temperature"
    header = ["corner (process and supply)", "code", *(f"f0 at {temp} C (kHz)" for _, temp in TEMPERATURES),
              "worst error (%)"]
    sweep.publish("model_trim", [sweep.heading(run, title), sweep.markdown(header, table), sweep.verdicts(run)])
    return sweep.status(run)


def main():
    records = {"thd": thd, "trim": trim}
    if len(sys.argv) != 2 or sys.argv[1] not in records:
        sys.exit(f"usage: model_records.py {'|'.join(records)}")
    return records[sys.argv[1]]()


if __name__ == "__main__":
    sys.exit(main())
