import sys

import numpy as np

from benches.tone_post import tone_run
from salquad import settle


def main():
    f0, wave = tone_run("powerdown.raw")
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
