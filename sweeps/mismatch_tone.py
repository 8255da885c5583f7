import sys

import sweep

SAMPLES = 10
CORNERS = "slow_cold,fast_cold"
COLUMNS = [["mismatch_thd", "thd"], ["mismatch_gain", "passband_gain"]]


def main():
    run = sweep.simulate("sweeps/mismatch_tone.toml", ["tone"], "build/sweeps/mismatch_tone/run",
                         "--corner", CORNERS, "--samples", str(SAMPLES), "--at", "amp=0.01")
    values = sweep.read_values(run)

    title = f"Tone at f0 over {SAMPLES} mismatch samples, 10 mV peak"
    table = sweep.markdown(["run", "THD (dBc)", "gain at f0 (dB)"], sweep.by_where(values, COLUMNS))
    sweep.publish("mismatch_tone", [sweep.heading(run, title), table, sweep.AMP_NOTE, sweep.verdicts(run)])
    return sweep.status(run)


if __name__ == "__main__":
    sys.exit(main())
