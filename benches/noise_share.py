import os
import sys

import numpy as np

from salquad import noise, rawfile


def shares(total):
    """Integrated output noise of each device, largest first, with the noise of the whole.

    ngspice gives each OSDI device a total of its own that does not add up with the
    others, so a device's share is taken as the root sum square of its named sources
    (correlation between them is ignored).
    """
    whole = total.get("onoise_total")
    if whole is None:
        raise ValueError("no onoise_total in the integrated noise")
    bare, parts = {}, {}
    for name, value in total.items():
        if not name.startswith("onoise_total_"):
            continue
        source = name[len("onoise_total_"):].split("#")[0]
        level = float(np.abs(value[0]))
        device, _, kind = source.rpartition("_")
        if device and source.split(".")[-1].count("_") > (2 if "sg13_lv" in source else 0):
            parts[device] = np.hypot(parts.get(device, 0.0), level)
        else:
            bare[source] = level
    devices = {name: parts.get(name, level) for name, level in bare.items()}
    if not devices:
        raise ValueError("no device noise in the integrated noise")
    return float(np.abs(whole[0])), sorted(devices.items(), key=lambda item: -item[1])


def plain(vectors):
    """Names without ngspice's v( ) wrapping."""
    return {name.removeprefix("v(").removesuffix(")"): value for name, value in vectors.items()}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    spectrum = plain(rawfile.read(os.path.join(folder, "noise_spectrum.raw")))
    total = plain(rawfile.read(os.path.join(folder, "noise_total.raw"), unique=False))
    whole, ranked = shares(total)

    # the integral is taken again from the spectrum as a check on ngspice's own
    check = noise.integrate(np.real(spectrum["frequency"]), np.abs(spectrum["onoise_spectrum"]), 1e3, 10e6)
    if abs(check / whole - 1) > 0.05:
        raise SystemExit(f"integrated spectrum {check:.4g} V differs from onoise_total {whole:.4g} V")

    print(f"noise by device, of {whole * 1e6:.1f} uVrms in all")
    for name, value in ranked[:40]:
        print(f"  {value * 1e6:8.2f} uVrms  {100 * value**2 / whole**2:6.2f} % of the output power  {name}")
    listed = sum(value**2 for _, value in ranked)
    print(f"devices listed add up to {100 * listed / whole**2:.1f} % of the output power")
    resistors = [name for name, value in ranked if "rppd" in name or ".xr" in name]
    print(f"poly resistors that make noise: {len(resistors)}")


if __name__ == "__main__":
    sys.exit(main())
