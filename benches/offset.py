# ==============================================================================
# offset.py    Offset over nominal output, one mismatch sample
# ==============================================================================

import sys

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parents[1]))

from uwbmeas import bench, pattern  # noqa: E402

PREAMBLE = (1, -1)


def main():
    corner = bench.Corner().check()

    # The probe's delay is kept: the refinement could only shrink the ratio. Two
    # symbols of either sign come first, so the offset and the nominal output are
    # read in the state that a pattern settles to.
    found = bench.probe(corner)
    signs = PREAMBLE + (0, 1)
    timing = bench.aligned(found, signs)
    held = bench.outputs(bench.run(corner, "offset", timing), timing)
    offset, positive = held[-2], held[-1]
    nominal = positive - offset
    if nominal <= 0:
        raise pattern.MeasureError(f"positive symbol gave {positive * 1e3:.1f} mV, "
                                   f"at or below the {offset * 1e3:.1f} mV offset")

    bench.report(offset_mv=offset * 1e3, offset_symbol=len(signs) - 1,
                 nominal_mv=nominal * 1e3, nominal_symbol=len(signs),
                 offset_ratio=offset / nominal)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, pattern.MeasureError, bench.raw.RawFileError) as error:
        sys.exit(f"offset: {error}")
