import os
import re
import sys

from salquad import rawfile

# source-drain voltage of each pmos of ota_o's mirror: (source node, drain node)
DEVICES = {"m3": ("vdd", "p3"), "m3c": ("p3", "d1"), "m4": ("vdd", "p4"), "m4c": ("p4", "out")}


def node(vectors, name):
    """Voltage of a top-level node, or of an inner node of ota_o in either netlist's naming."""
    if name in ("vdd", "out"):
        key = f"v({name})"
    else:
        pattern = re.compile(rf"^v\(xdut\.xc\.xo[._]{name}\)$")
        keys = [key for key in vectors if pattern.match(key.lower())]
        if len(keys) != 1:
            raise ValueError(f"{len(keys)} vectors for node {name} of ota_o in held.raw")
        key = keys[0]
    if key not in vectors:
        raise ValueError(f"no vector {key} in held.raw")
    return float(vectors[key].real[0])


def source_drain_mv(vectors):
    return {device: 1e3 * (node(vectors, source) - node(vectors, drain))
            for device, (source, drain) in DEVICES.items()}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "held.raw")

    # out at its own offset holds nothing, so there is no operating point to print
    if not os.path.exists(path):
        with open(os.path.join(folder, "run.log")) as log:
            if re.search(r"^held_mv\s*=", log.read(), re.M):
                raise SystemExit("psrr_post: out was held but the deck wrote no held.raw")
        return 0
    vectors = {key.lower(): value for key, value in rawfile.read(path).items()}
    for device, value in source_drain_mv(vectors).items():
        print(f"vsd_{device}_mv = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
