import sys

import sweep
from salquad.spread import spread

SAMPLES = 100
FIGURES = [
    ("mismatch_f0", "band-pass f0"),
    ("mismatch_q", "Q"),
    ("mismatch_gain", "gain at f0"),
    ("mismatch_offset", "dc offset of out against vcm"),
]


def main():
    run = sweep.simulate("sweeps/mismatch.toml", ["ac"], "build/sweeps/mismatch/run",
                         "--corner", "tt", "--samples", str(SAMPLES))
    values = sweep.read_values(run)

    lines = []
    status = sweep.status(run)
    for row, label in FIGURES:
        found = [value for value in values if value["row"] == row]
        try:
            result = spread(value["value"] for value in found)
        except ValueError as error:
            lines.append([label, "", f"{len(found)} of {SAMPLES}", f"no spread: {error}", "", "", ""])
            status = status or 1
            continue
        lines.append([label, found[0]["unit"], f"{result.count} of {SAMPLES}",
                      *(sweep.number(figure) for figure in result[1:])])

    title = f"Mismatch at tt, {SAMPLES} samples, bench ac"
    table = sweep.markdown(["figure", "unit", "samples", "mean", "sigma", "min", "max"], lines)
    sweep.publish("mismatch", [sweep.heading(run, title), table, sweep.verdicts(run)])
    return status


if __name__ == "__main__":
    sys.exit(main())
