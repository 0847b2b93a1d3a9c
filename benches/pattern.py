# ==============================================================================
# pattern.py    Whole-receiver 16-symbol BPSK pattern bench
# ==============================================================================

import sys

import numpy as np

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parents[1]))

from uwbmeas import bench, pattern  # noqa: E402


def main():
    corner = bench.Corner().check()

    # probe and five-point refinement
    found = bench.probe(corner)
    offsets = [step * bench.REFINE_STEP for step in (-2, -1, 0, 1, 2)]
    points = {}
    for extension in range(bench.REFINE_EXTENSIONS + 1):
        timing = bench.aligned(found, [1] * len(offsets), offsets)
        held = bench.outputs(bench.run(corner, f"refine_{extension}", timing), timing)
        points.update(zip(offsets, held))
        ordered = sorted(points)
        best, index = pattern.pick_alignment(ordered, [points[o] for o in ordered], sign=1)
        if 0 < index < len(ordered) - 1:
            break

        # The peak lies beyond the points run so far: five more in its direction.
        direction = 1 if index else -1
        offsets = [best + direction * step * bench.REFINE_STEP for step in range(1, 6)]
    refined = [points[o] for o in sorted(points)]

    # pattern at the chosen delay
    timing = bench.aligned(found, bench.PATTERN, [best] * len(bench.PATTERN))
    plot = bench.run(corner, "pattern", timing, extra=bench.BIAS_NODES)
    t = np.real(plot["time"])
    difference = bench.differential(plot, "v(out_p)", "v(out_n)")
    held, output_min = pattern.decode(t, difference, timing.strobes(), timing.signs)
    before = [start - 50e-12 for start in timing.window_starts()]
    spreads = {f"{node[2:-1].split('.')[-1]}_spread_mv": 1e3 * pattern.spread(t, np.real(plot[node]), before)
               for node in bench.BIAS_NODES}
    # The part of the RF current at the quad that does not follow the sign, weighed by
    # the template, predicts the sign asymmetry of the held outputs.
    template = bench.differential(plot, "v(xrx.lo_p)", "v(xrx.lo_n)")
    lobes = [pattern.main_lobe(t, template, c - 0.3e-9, c + 0.5e-9, sign=1)[0]
             for c in (timing.centre(k) for k in range(timing.count))]
    quad_current = bench.differential(plot, "v(xrx.xmult.dn)", "v(xrx.xmult.dp)")
    even = pattern.even_share(t, quad_current, template, lobes[1:], timing.signs[1:])

    period = bench.stimulus.SYMBOL_NS * 1e-9
    power = pattern.average_power(t, -np.real(plot["i(vdd)"]), corner.vdd,
                                  timing.source(0) - period / 2,
                                  timing.source(0) + (timing.count - 0.5) * period)

    bench.report(rf_latency_ps=found["rf_latency"] * 1e12,
                 quad_latency_ps=found["quad_latency"] * 1e12,
                 meet_latency_ps=found["meet_latency"] * 1e12,
                 template_latency_ps=found["lo_latency"] * 1e12,
                 rf_peak_mv=found["rf_peak"] * 1e3,
                 template_peak_mv=found["lo_peak"] * 1e3,
                 **{f"refine_{o * 1e12:+.0f}ps_mv".replace("+", "p").replace("-", "m"): points[o] * 1e3
                    for o in sorted(points)},
                 alignment_ps=best * 1e12,
                 alignment_peaked=float(0 < index < len(refined) - 1),
                 **{f"symbol_{k:02d}_mv": value * 1e3 for k, value in enumerate(held)},
                 output_min_mv=output_min * 1e3,
                 walk_pct=pattern.walk(held, timing.signs),
                 sign_asymmetry_pct=pattern.sign_asymmetry(held, timing.signs),
                 quad_even_share_pct=even,
                 **spreads,
                 carry_mv=pattern.carry(t, difference, timing.window_starts()) * 1e3,
                 power_mw=power * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, pattern.MeasureError, bench.raw.RawFileError) as error:
        sys.exit(f"pattern: {error}")
