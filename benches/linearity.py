# ==============================================================================
# linearity.py    Integrated output against source amplitude
# ==============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parents[1]))

from uwbmeas import bench, model, pattern  # noqa: E402

AMPLITUDES = (20e-3, 40e-3, 80e-3, 160e-3, 320e-3, 640e-3, 1280e-3)   # EMF peaks
SIGNS = (1, -1)
WORKERS = 4


def main():
    corner = bench.Corner().check()
    timing = bench.aligned(bench.probe(corner), SIGNS)
    signs = np.array(SIGNS, dtype=float)

    def amplitude_run(index):
        plot = bench.run(corner, f"amplitude_{index}", timing, amplitude=AMPLITUDES[index])
        return float(np.mean(signs * bench.outputs(plot, timing)))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outputs = list(pool.map(amplitude_run, range(len(AMPLITUDES))))
    if min(outputs) <= 0:
        raise pattern.MeasureError(f"an amplitude gave no positive output: {outputs}")
    source, held = model.compression_point(AMPLITUDES, outputs)
    figures = {f"output_{a * 1e3:g}mv_mv": o * 1e3 for a, o in zip(AMPLITUDES, outputs)}
    bench.report(**figures, compression_source_mv=source * 1e3, compression_output_mv=held * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, pattern.MeasureError, bench.raw.RawFileError) as error:
        sys.exit(f"linearity: {error}")
