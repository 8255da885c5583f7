import os
import re
import sys

import numpy as np

from salquad import rawfile, thd

PERIODS = 12


def tone_frequency(log_text):
    """The f0 that the deck printed, in Hz."""
    found = re.findall(r"^f0_khz\s*=\s*(\S+)", log_text, re.M)
    if not found:
        raise ValueError("the deck printed no f0_khz")
    return float(found[-1]) * 1e3


def tone_run(raw):
    """The printed f0 and the waveforms of a raw file in the run folder."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as log:
        f0 = tone_frequency(log.read())
    return f0, rawfile.read(os.path.join(folder, raw))


def main():
    f0, wave = tone_run("tone.raw")
    time = np.real(wave["time"])
    out = np.real(wave["v(out)"])
    differential = np.real(wave["v(inp)"]) - np.real(wave["v(inn)"])

    distortion = thd.thd_dbc(time, out, f0, PERIODS)
    gain = thd.amplitude(time, out, f0, PERIODS) / thd.amplitude(time, differential, f0, PERIODS)
    print(f"thd_dbc = {distortion:.2f}")
    print(f"gain_db = {20 * np.log10(gain):.3f}")


if __name__ == "__main__":
    sys.exit(main())
