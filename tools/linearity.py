# ==============================================================================
# linearity.py    1 dB compression of the transistors, into doc/linearity.csv
# ==============================================================================

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from uwbmeas.model import output_compression  # noqa: E402

CONFIG = "records/receiver.toml"
CORNERS = ("typical", "slow_hot")
_LINE = re.compile(r"^linearity (\w+): (.*)$", re.M)


def simulate(corner):
    folder = ROOT / "build" / "linearity" / corner
    done = subprocess.run(["signoff", "sim", CONFIG, "linearity", "--corner", corner, "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    found = _LINE.search(done.stdout)
    if not found:
        sys.exit(f"linearity: the bench failed at {corner}\n{done.stdout}{done.stderr}")
    return {key.strip(): float(value) for key, value in
            (item.split("=") for item in found.group(2).split(", "))}


def main(sweep_path, point_path):
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        figures = dict(zip(CORNERS, pool.map(simulate, CORNERS)))
    header = ["# Written by tools/linearity.py (make linearity) from signoff sim records/receiver.toml",
              "# linearity: integrated output of the transistors against the EMF peak of the source."]
    sweep = header + ["corner,source_mv,output_mv"]
    point = header + ["# output_compression_v is the model's V_c that compresses 1 dB at the same output.",
                      "corner,compression_source_mv,compression_output_mv,output_compression_v"]
    for corner, values in figures.items():
        for key, value in values.items():
            amplitude = re.fullmatch(r"output_([0-9.]+)mv_mv", key)
            if amplitude:
                sweep.append(f"{corner},{float(amplitude.group(1)):g},{value:.4g}")
        point.append(f"{corner},{values['compression_source_mv']:.4g},{values['compression_output_mv']:.4g},"
                     f"{output_compression(values['compression_output_mv'] / 1e3):.4g}")
    Path(sweep_path).write_text("\n".join(sweep) + "\n")
    Path(point_path).write_text("\n".join(point) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])
