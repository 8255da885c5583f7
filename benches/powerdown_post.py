import os
import sys

import numpy as np

from benches.tone_post import tone_frequency
from salquad import rawfile, settle


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as log:
        f0 = tone_frequency(log.read())
    wave = rawfile.read(os.path.join(folder, "powerdown.raw"))
    time = np.real(wave["time"])
    supply = np.real(wave["v(vdd)"])

    # the release is the pin's own edge, after the supply has settled
    ramped = time[np.flatnonzero(supply >= 0.99 * supply[-1])[0]]
    release = settle.falling_edge(time, np.real(wave["v(pdin)"]), supply[-1] / 2, ramped)
    band_pass = np.real(wave["v(out)"]) - np.real(wave["v(vcm)"])
    start = settle.settle_time(time, band_pass, f0, release)
    print(f"release_us = {release * 1e6:.4f}")
    print(f"start_us = {start * 1e6:.4f}")


if __name__ == "__main__":
    sys.exit(main())
