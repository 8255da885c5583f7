#!/usr/bin/env python3
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ("salquad", "salquad_core", "salquad_bias", "salquad_vcm", "salquad_dac", "salquad_top", "salquad_crossings")

LABELS = {
    "f0_untrimmed": "f0 at the 1 MHz code, before trim",
    "f0_trimmed": "f0 error after a trim at 27 C, -40 to 85 C",
    "q_nominal": "Q at Q code 3",
    "q_mismatch": "Q at Q code 3, mismatch samples",
    "tuning_low": "f0 at f0 code 0",
    "tuning_high": "f0 at f0 code 31",
    "tuning_q_shift": "Q shift from 250 kHz to 1 MHz",
    "thd": "THD, 10 mV peak at f0",
    "noise": "output noise, 1 kHz to 10 MHz",
    "power": "supply power, worst response",
    "thd_30mv": "THD, 30 mV peak at f0",
    "f0_trimmed_5pct": "f0 error after a trim at 27 C",
    "responses": "five responses against equation (12)",
    "passband_gain": "gain at f0 from power-up, 10 mV",
    "loop_stability": "phase margin of every loop",
    "startup": "bias settling after the supply ramp",
    "model_f0": "model f0 against the transistors",
    "ctrl_bench": "control bench failures",
    "ctrl_reset": "unknown outputs after reset",
    "ctrl_slack": "routed control block, worst slack",
    "ctrl_route": "routed control block, violations",
    "thd_low_code": "THD, 10 mV peak at f0, f0 code 2",
    "thd_high_q": "THD, 10 mV peak at f0, Q code 0",
    "gain_code_10": "gain at f0, f0 code 10",
    "gain_code_28": "gain at f0, f0 code 28",
    "noise_trim_code": "output noise, f0 code 13",
    "output_pole": "output pole into 2 pF",
    "output_pole_trim_code": "output pole into 2 pF, f0 code 13",
    "startup_dead_loop": "bias start from a dead loop",
    "ctrl_in_circuit": "control outputs at a wrong level, logic in transistors",
    "core_q": "Q at Q code 3, drawn core run",
    "psrr_f0": "supply rejection at f0",
    "psrr_10k": "supply rejection at 10 kHz",
    "bias_start_us": "bias start from a dead loop, drawn bias run",
    "vcm_window": "vcm level, drawn vcm generator run",
    "dac_step_error": "largest f0 step error, drawn bank cells run",
    "thd_margin": "THD, 10 mV peak at f0, margin row",
    "pd_current": "supply current, power-down asserted",
    "pd_start": "start from the power-down to 2 dB of the gain",
    "top_f0": "f0 at the 1 MHz code, drawn top run",
    "q_shift_crossing": "Q shift from 250 kHz to 1 MHz, ff and 85 C with wcs passives at 1.08 V and 1.32 V",
}

# benches whose netlist does not tell what they simulate
SOURCES = {
    "ctrl_bench": "RTL in Icarus",
    "ctrl_flow": "routed control block",
}

# benches that set a model against the transistors of their own netlist
AGAINST = {"model": "model against the"}


class TableError(Exception):
    pass


def load_config(path, root):
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    rows, corners, benches = [], [], {}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners, more_benches = load_config(root / include, root)
        rows += more_rows
        corners += more_corners
        benches.update(more_benches)
    own = not path.name.endswith(".limits.toml")
    rows += [dict(row, own=own) for row in config.get("spec", [])]
    corners += [corner["name"] for corner in config.get("corner", [])]
    benches.update((bench["name"], bench) for bench in config.get("bench", []))
    return rows, corners, benches


def load_run(folder):
    try:
        report = json.loads((folder / "report.json").read_text())
        with (folder / "spec" / "values.csv").open(newline="") as file:
            values = list(csv.DictReader(file))
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        notes = report["checks"]["spec"]["notes"]
        by_row = {}
        for line in values:
            value = float(line["value"])
            if not math.isfinite(value):
                raise ValueError(f"row {line['row']} at {line['where']} is {line['value']}")
            by_row.setdefault(line["row"], []).append((line["where"].split(), value))
    except FileNotFoundError as error:
        raise TableError(f"{error.filename} is missing; run signoff first") from None
    except (OSError, ValueError, KeyError, TypeError, AttributeError, csv.Error) as error:
        raise TableError(f"the run in {folder} cannot be read: {error!r}") from None
    return report, items, notes, by_row


def number(value):
    if value == 0:
        return "0"
    return f"{value:.1f}" if abs(value) >= 100 else f"{value:.4g}"


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"


def source(folder, bench):
    if bench in SOURCES:
        return SOURCES[bench]
    for cells in sorted((folder / "spec" / bench).glob("*/cells.spice")):
        kinds = {}
        for line in cells.read_text().splitlines():
            found = re.match(r"\* (salquad\w*)\b", line)
            if found:
                kinds[found.group(1)] = "extracted" in line
        if "salquad_core" in kinds:
            if all(kinds.values()):
                kind = "extracted blocks" if len(kinds) > 1 else "extracted core"
            else:
                kind = "extracted core" if kinds["salquad_core"] else "schematic"
        elif len(kinds) == 1:
            (name, extracted), = kinds.items()
            kind = f"extracted {name}" if extracted else f"{name} schematic"
        elif kinds and all(kinds.values()):
            kind = "extracted " + " and ".join(sorted(kinds))
        else:
            continue
        return f"{AGAINST[bench]} {kind}" if bench in AGAINST else kind
    raise TableError(f"no netlist of bench {bench} under {folder / 'spec'}")


def status(row, items, notes):
    if row.get("stretch"):
        for note in notes:
            if note.startswith(f"stretch row {row['name']},"):
                return note.split(",")[1].split()[0].rstrip(":") + " (stretch)"
        raise TableError(f"the report has no result of the stretch row {row['name']}")
    item = items.get(row["name"])
    if item is None:
        raise TableError(f"the report has no row {row['name']}")
    if item["status"] == "pass":
        return "met"
    return "open" if "pending" in item else "missed"


def coverage(places, corners, bench):
    if "no_corners" in bench:
        return "no corner"
    seen = [corner for corner in corners if any(where[0] == corner for where in places)]
    if not seen:
        raise TableError(f"values at {places[0][0]}, which is no corner of the configuration")
    text = f"{len(seen)} corners" if seen == corners else ", ".join(seen)
    samples = sum("sample" in where for where in places)
    return text + (f", {samples // len(seen)} samples each" if samples else "")


def table_rows(folder, rows, corners, benches):
    report, items, notes, by_row = load_run(folder)
    lines = []
    for row in rows:
        state = status(row, items, notes)
        label = LABELS.get(row["name"], row.get("about", row["name"])) + (" (own row)" if row["own"] else "")
        bench = row["figure"].split(".")[0]
        cells = [row["name"], label]
        if state == "open" and not by_row.get(row["name"]):
            cells += ["not run", "", "", "", limit(row), row.get("unit", ""), state, "not run"]
        else:
            found = by_row.get(row["name"])
            if not found:
                raise TableError(f"{folder / 'spec' / 'values.csv'} holds no value of row {row['name']}")
            values = [value for _, value in found]
            typical = [value for where, value in found if where[0] == "tt"]
            cells += [coverage([where for where, _ in found], corners, benches.get(bench, {})),
                      number(min(values)), number(sum(typical) / len(typical)) if typical else "",
                      number(max(values)), limit(row), row.get("unit", ""), state, source(folder, bench)]
        lines.append("| " + " | ".join(cells) + " |")
    return report, lines


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def run_notes(name, folder, report, rows):
    netlists = sorted(path.name for path in (folder / "netlists").glob("*.spice"))
    extracted = [file[:-6] for file in netlists if not file.endswith(".schematic.spice")]
    schematic = [file[:-16] for file in netlists if file.endswith(".schematic.spice")]

    # the synthesised control logic brings the kit's standard cells as transistors
    cells = [name for name in schematic if name.startswith("sg13g2_")]
    if cells:
        schematic = [name for name in schematic if name not in cells]
        schematic.append(f"the {len(cells)} kinds of standard cell of the synthesised salquad_ctrl")
    text = f"The run {name} ends in {report['verdict']}."
    if extracted:
        text += f" It simulates {words(extracted)} extracted"
        text += f" and {words(schematic)} from their schematics." if schematic else "."
    failed = [f"{check} {item['name']} ({item['text']})"
              for check, result in report["checks"].items()
              for item in result.get("items", [])
              if item["status"] == "fail" and "pending" not in item
              and not (check == "spec" and item["name"] in rows)]
    if failed:
        text += f" Checks that failed outside the rows are {words(failed)}."
    return text


def table(root=ROOT, names=RUNS, runs=None):
    runs = runs or root / "build" / "signoff"
    header = ["row", "parameter", "corners", "min", "typ (tt)", "max", "limit", "unit", "status", "source"]
    lines, notes, versions = [], [], set()
    for name in names:
        rows, corners, benches = load_config(root / "signoff" / f"{name}.toml", root)
        report, more = table_rows(runs / name, rows, corners, benches)
        lines += more
        notes.append(run_notes(name, runs / name, report, {row["name"] for row in rows}))
        versions.add(str(report.get("version", "unknown")))
    folders = words([str((runs / name).relative_to(root)) for name in names])
    return "\n".join([
        f"Generated by doc/datasheet_table.py from the signoff runs in {folders} "
        f"(signoff {', '.join(sorted(versions))}).",
        "",
        "| " + " | ".join(header) + " |",
        "|" + "---|" * len(header),
        *lines,
        "",
        *[line for note in notes for line in (note, "")][:-1],
    ])


def main():
    try:
        print(table(ROOT, sys.argv[1:] or RUNS))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
