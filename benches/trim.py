import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 1e6
CODES = range(32)
TRIM_TEMP = 27
TEMPERATURES = {"cold": -40, "room": 27, "hot": 85}

DECK = """Salquad trim: band-pass f0 at code {code}, {temp} C
.include "{header}"
.temp {temp}
.include "{netlist}"
.include "{root}/cells/salquad.spice"
.include "{root}/benches/include/pins.inc"

vsup vdd 0 {{vdd}}
XDUT vdd 0 inp inn out vcm f0_0 f0_1 f0_2 f0_3 f0_4 q_0 q_1 q_2 en_a8 en_lp8 en_bp8 en_bp16 en_hp8 pd salquad

* differential driver on vcm, 1 kohm each side
.param icm=0
ep dp 0 vcm 0 1
vp dp dps dc {{icm}} ac 0.5
XRP dps inp 0 rppd w=2u l=7.3u
en dn 0 vcm 0 1
vn dn dns dc {{icm}} ac -0.5
XRN dns inn 0 rppd w=2u l=7.3u

* next stage, 2 pf
XCL out 0 cap_cmim w=36.5u l=36.5u

.save v(out)

.control
alterparam code = {code}
reset
ac dec 100 30k 8meg
let mag = vdb(out)
meas ac peak_db max mag
let edge = peak_db - 3
meas ac f_low when mag=edge rise=1
meas ac f_high when mag=edge fall=1
.endc
.end
"""

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|cannot open|undefined parameter|too (few|many) parameters", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TrimError(Exception):
    pass


def check_log(text):
    failed = re.findall(r"^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!", text, re.M | re.I)
    if failed:
        raise TrimError(f"the measure {failed[0]} failed")
    for line in text.split("\n"):
        if ERROR.search(line):
            raise TrimError(f"ngspice reported: {line.strip()}")


def read_measures(text, names):
    check_log(text)
    found = {}
    for name in names:
        lines = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M | re.I)
        if not lines:
            raise TrimError(f"no value of {name} in the ngspice output")
        if not re.fullmatch(NUMBER, lines[-1]):
            raise TrimError(f"{name} = {lines[-1]} is not a number")
        found[name] = float(lines[-1])
    return found


def analysis_temperatures(text):
    return {float(value) for value in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)}


def band_f0(f_low, f_high):
    if not (math.isfinite(f_low) and math.isfinite(f_high) and 0 < f_low < f_high):
        raise TrimError(f"the -3 dB points {f_low:g} Hz and {f_high:g} Hz form no band")
    return math.sqrt(f_low * f_high)


def nearest_code(measure, target, codes=CODES):
    # bisection on a bracket, so f0 may rise or fall with the code
    low, high = codes[0], codes[-1]
    f_low, f_high = measure(low), measure(high)
    if not min(f_low, f_high) <= target <= max(f_low, f_high):
        raise TrimError(f"codes {low} to {high} give {f_low / 1e3:.1f} to {f_high / 1e3:.1f} kHz, "
                        f"which does not bracket {target / 1e3:g} kHz")
    rising = f_high > f_low

    while high - low > 1:
        middle = (low + high) // 2
        f_middle = measure(middle)
        if (f_middle < target) == rising:
            low, f_low = middle, f_middle
        else:
            high, f_high = middle, f_middle

    return low if abs(f_low - target) <= abs(f_high - target) else high


def error_pct(frequencies, target):
    return max(abs(frequency / target - 1) * 100 for frequency in frequencies)


class Bench:
    def __init__(self, header, netlist, folder):
        self.header = header
        self.netlist = netlist
        self.folder = folder
        self.results = {}

    def f0(self, code, temp):
        if (code, temp) not in self.results:
            self.results[code, temp] = self.simulate(code, temp)
            print(f"code {code} at {temp} C: f0 {self.results[code, temp] / 1e3:.2f} kHz")
        return self.results[code, temp]

    def simulate(self, code, temp):
        stem = f"trim_code{code}_{temp}c".replace("-", "m")
        deck = self.folder / f"{stem}.sp"
        log = self.folder / f"{stem}.log"
        deck.write_text(DECK.format(code=code, temp=temp, header=self.header, netlist=self.netlist, root=ROOT))

        # stdbuf keeps a message on stderr from landing inside a printed number
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=self.folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
        log.write_text(done.stdout)
        if done.returncode != 0:
            raise TrimError(f"ngspice exited with {done.returncode}; see {log}")

        try:
            temperatures = analysis_temperatures(done.stdout)
            if temperatures != {float(temp)}:
                raise TrimError(f"the analysis ran at {sorted(temperatures)} C, not {temp} C")
            values = read_measures(done.stdout, ["f_low", "f_high"])
            return band_f0(values["f_low"], values["f_high"])
        except TrimError as error:
            raise TrimError(f"{error}; see {log}") from None


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        print(f"trim: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    bench = Bench(header, netlist, folder)

    try:
        code = nearest_code(lambda candidate: bench.f0(candidate, TRIM_TEMP), TARGET_HZ)
        print(f"code = {code}")
        f0 = {name: bench.f0(code, temp) for name, temp in TEMPERATURES.items()}
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name, frequency in f0.items():
        print(f"f0_{name}_khz = {frequency / 1e3:.6g}")
    print(f"f0_error_pct = {error_pct(f0.values(), TARGET_HZ):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
