# ==============================================================================
# polarity.py    Probe alignment against symbol and splitter polarity
# ==============================================================================

import re
import sys

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parents[1]))

from uwbmeas import bench, pattern  # noqa: E402


def swapped_splitter(corner):
    """Copy of the top cell with the splitter's outputs exchanged."""
    text = (bench.ROOT / "circuits" / "receiver.sp").read_text()
    line = re.compile(r"^(X\S*\s+\S+\s+)(\S+)(\s+)(\S+)(\s.*\bsplitter\b.*)$", re.M)
    changed, count = line.subn(r"\1\4\3\2\5", text)
    if count != 1:
        raise bench.BenchError(f"found {count} splitter instances in the top cell, not one")
    copy = corner.folder / "receiver_swapped.sp"
    copy.write_text(changed)
    return copy


def main():
    corner = bench.Corner().check()
    positive = bench.probe(corner, 1, name="probe_positive")
    negative = bench.probe(corner, -1, name="probe_negative")
    swapped = bench.probe(corner, 1, swapped_splitter(corner), name="probe_swapped")
    reference = bench.clock_shift(positive)
    skews = [bench.clock_shift(negative) - reference, bench.clock_shift(swapped) - reference]
    if positive["rf_peak"] * negative["rf_peak"] >= 0:
        raise pattern.MeasureError("the negative probe symbol did not invert the RF port")

    bench.report(delay_ps=reference * 1e12,
                 negative_skew_ps=skews[0] * 1e12,
                 swapped_skew_ps=skews[1] * 1e12,
                 delay_skew_ps=max(abs(s) for s in skews) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, pattern.MeasureError, bench.raw.RawFileError) as error:
        sys.exit(f"polarity: {error}")
