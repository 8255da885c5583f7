import sys

import sweep

CONFIG = "sweeps/crossings.toml"
CROSSINGS = "slow_cold_1v08_bcs,fast_hot_1v08_wcs,slow_cold_1v32_typ,fast_hot_1v32_wcs"
COMMON_MODE = ["--corner", "slow_cold,fast_cold", "--samples", "0", "--at", "icm=-0.05,0.05"]

AC = [["f0_untrimmed"], ["q_nominal"], ["crossing_gain"], ["crossing_offset"]]
AC_HEADER = ["f0 (kHz)", "Q", "gain at f0 (dB)", "offset (mV)"]
BLOCKS = [["loop_stability"], ["startup"], ["tuning_low"], ["tuning_high"], ["tuning_q_shift"]]
BLOCKS_HEADER = ["phase margin (deg)", "settling (us)", "f0 code 0 (kHz)", "f0 code 31 (kHz)", "Q shift (%)"]
TONE = [["thd", "thd_low_code", "thd_high_q"], ["passband_gain"]]
TONE_HEADER = ["THD (dBc)", "gain at f0 (dB)"]
ICM_NOTE = "A positive icm puts both inputs below vcm (icm = 0.05 gives vcm - 50 mV)."


def section(run, title, columns, header, note=None):
    values = sweep.read_values(run)
    parts = [sweep.heading(run, title),
             sweep.markdown(["run", *header], sweep.by_where(values, columns))]
    if note:
        parts.append(note)
    parts.append(sweep.verdicts(run))
    return "\n\n".join(parts)


def main():
    corners = sweep.simulate(CONFIG, ["ac", "loops", "startup", "tuning"], "build/sweeps/crossings/corners",
                             "--corner", CROSSINGS, "--samples", "0")
    common_ac = sweep.simulate(CONFIG, ["ac"], "build/sweeps/crossings/common_mode_ac", *COMMON_MODE)

    # tone runs on its own because signoff refuses amp for ac.sp, which never reads it
    common_tone = sweep.simulate(CONFIG, ["tone"], "build/sweeps/crossings/common_mode_tone",
                                 *COMMON_MODE, "--at", "amp=0.01")

    sweep.publish("crossings", [
        section(corners, "Crossings of the ranges", AC + BLOCKS, AC_HEADER + BLOCKS_HEADER),
        section(common_ac, "Inputs at vcm - 50 mV and vcm + 50 mV, bench ac", AC, AC_HEADER, ICM_NOTE),
        section(common_tone, "Inputs at vcm - 50 mV and vcm + 50 mV, bench tone", TONE, TONE_HEADER,
                ICM_NOTE + " " + sweep.AMP_NOTE),
    ])
    return sweep.status(corners, common_ac, common_tone)


if __name__ == "__main__":
    sys.exit(main())
