import csv
import os
import re
import shlex
import subprocess
import sys
import time
from typing import NamedTuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
JOBS = "2"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
AMP_NOTE = "Note that --at amp=0.01 runs the 30 mV row at 10 mV as well, so its line repeats the thd row."


class Run(NamedTuple):
    command: str
    benches: list
    status: int
    output: list
    seconds: float
    out: str


def simulate(config, benches, out, *options):
    """Run signoff sim into out, echo and keep its output, and time it."""
    command = ["signoff", "sim", config, *benches, *options, "-j", JOBS, "--out", out]
    print(f"== {shlex.join(command)}", flush=True)
    output = []
    start = time.monotonic()
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        for line in process.stdout:
            sys.stdout.write(line)
            output.append(line.rstrip("\n"))
    seconds = time.monotonic() - start

    # signoff empties out first, so the log sits beside it
    with open(os.path.join(ROOT, out + ".log"), "w") as log:
        log.write("\n".join(output) + "\n")
    return Run(shlex.join(command), benches, process.returncode, output, seconds, out)


def read_values(run):
    """The rows of spec/values.csv that signoff left in the run's folder."""
    path = os.path.join(ROOT, run.out, "spec", "values.csv")
    if not os.path.exists(path):
        sys.exit(f"sweep: signoff left no {os.path.relpath(path, ROOT)} (exit status {run.status})")
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        values = []
        for line in reader:
            line["value"] = float(line["value"])
            values.append(line)
    return values


def status(*runs):
    """signoff sim exits with 1 when a row misses, which the table records, so only an error fails the sweep."""
    worst = max(run.status for run in runs)
    return 0 if worst == 1 else worst


def netlists(run):
    """The cells by the netlist that signoff simulated, read from the run's netlists folder."""
    folder = os.path.join(ROOT, run.out, "netlists")
    kinds = {}
    for name in sorted(os.listdir(folder)):
        cell, _, kind = name.removesuffix(".spice").partition(".")

        # values.csv says schematic for a run of the extracted core, so the file's own title decides
        if not kind:
            with open(os.path.join(folder, name)) as netlist:
                kind = "extracted" if "extracted" in netlist.readline() else "layout"
        kinds.setdefault(kind, []).append(cell)
    return ", ".join(f"{kind} {' '.join(cells)}" for kind, cells in sorted(kinds.items()))


def by_where(values, columns):
    """One line per run (its where) and one cell per column, each column taking the first of its rows found."""
    lines = {}
    for value in values:
        lines.setdefault(value["where"], {})[value["row"]] = value["value"]
    table = []
    for where, found in lines.items():
        cells = []
        for rows in columns:
            present = [found[row] for row in rows if row in found]
            cells.append(number(present[0]) if present else "")
        if any(cells):
            table.append([where, *cells])
    return table


def number(value):
    return f"{value:.5g}"


def markdown(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


def heading(run, title):
    return (f"## {title}\n\n`{run.command}`, exit status {run.status}, {run.seconds:.0f} s on -j {JOBS}.\n\n"
            f"Netlists: {netlists(run)}.")


def verdicts(run):
    """signoff's own lines for the runs, the failed runs and the rows."""

    # a row with one failed run leaves values.csv, so the printed figures of the others are kept here
    printed = [line for line in run.output if line.split(" ", 1)[0] in run.benches]
    failed = [line for line in printed if re.search(r"; see \S+\.log$", line)]
    groups = [
        ("Printed by the runs", [line for line in printed if line not in failed]),
        ("Failed runs", failed),
        ("signoff's rows", [line for line in run.output if line.startswith("row ")]),
    ]
    return "\n\n".join(f"{title}:\n\n" + "\n".join(f"- {line}" for line in lines)
                       for title, lines in groups if lines)


def publish(name, sections):
    text = "\n\n".join(sections) + "\n"
    path = os.path.join(ROOT, "build", "sweeps", name, name + ".md")
    with open(path, "w") as report:
        report.write(text)
    print()
    print(text, end="")
    print(f"\ntable written to {os.path.relpath(path, ROOT)}")
