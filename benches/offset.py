# ==============================================================================
# offset.py    Offset over nominal output, one mismatch sample
# ==============================================================================

import sys

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parents[1]))

from uwbmeas import bench, pattern  # noqa: E402


def main():
    corner = bench.Corner().check()

    # The probe's delay is kept: the refinement could only shrink the ratio.
    found = bench.probe(corner)
    timing = bench.aligned(found, (0, 1))
    offset, positive = bench.outputs(bench.run(corner, "offset", timing), timing)
    nominal = positive - offset
    if nominal <= 0:
        raise pattern.MeasureError(f"positive symbol gave {positive * 1e3:.1f} mV, "
                                   f"at or below the {offset * 1e3:.1f} mV offset")

    bench.report(offset_mv=offset * 1e3, nominal_mv=nominal * 1e3,
                 offset_ratio=offset / nominal)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, pattern.MeasureError, bench.raw.RawFileError) as error:
        sys.exit(f"offset: {error}")
