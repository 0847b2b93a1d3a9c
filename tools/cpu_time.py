# ==============================================================================
# cpu_time.py    CPU time of each bench and corner from the run logs
# ==============================================================================

import re
import sys
from collections import defaultdict
from pathlib import Path

from results_table import corners_of

PATTERN = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def collect(spec):
    seconds = defaultdict(float)
    for log in spec.glob("*/*/*.log"):
        bench, folder = log.parts[-3], log.parts[-2]
        corner = folder.split("_sample_")[0]
        found = PATTERN.findall(log.read_text(errors="replace"))
        if found:
            seconds[bench, corner] += float(found[-1])
    return seconds


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/receiver/spec")
    corners = corners_of(sys.argv[2] if len(sys.argv) > 2 else "signoff/receiver.toml")
    seconds = collect(spec)
    if not seconds:
        sys.exit(f"no analysis times under {spec}")
    print("| bench | " + " | ".join(corners) + " |")
    print("|---|" + "---:|" * len(corners))
    for bench in sorted({bench for bench, _ in seconds}):
        cells = [f"{seconds[bench, corner]:.0f}" if (bench, corner) in seconds else "not run"
                 for corner in corners]
        print(f"| {bench} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
