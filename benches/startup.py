# ==============================================================================
# startup.py    Supply ramp with the clocks running, then one symbol
# ==============================================================================

import sys

import numpy as np

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parents[1]))

from uwbmeas import bench, pattern, startup  # noqa: E402

RAMP = 1e-6
QUIET_SYMBOLS = 132        # clock periods after the first pulse slot, up to about 1.2 us

# Both runs leave the step to the truncation error, without the fine points at each
# window, which would add several hundred steps to each of the 133 clock periods.
STEP, MAX_STEP = "5p", "100p"

# Every bias that a block builds from iref, the references of the core, and the
# LNA and splitter operating points.
NODES = ("v(xrx.ib_lna)", "v(xrx.ib_split)", "v(xrx.ib_tmpl)", "v(xrx.ib_mult)", "v(xrx.ib_int)",
         "v(xrx.rf_bias)", "v(xrx.lo_bias)", "v(xrx.lna_out)", "v(xrx.rf_p)", "v(xrx.rf_n)",
         "v(xrx.xmult.qref)", "v(xrx.vcm)", "v(xrx.xint.vcas)", "v(xrx.xint.vload)",
         "v(xrx.xint.vcm_ref)")


def main():
    corner = bench.Corner().check()
    found = bench.probe(corner)

    # same received symbol from the operating point and after the ramp
    single = bench.aligned(found, (1,))
    reference = bench.outputs(bench.run(corner, "reference", single, step=STEP, max_step=MAX_STEP,
                                        fine_spacing=None), single)[0]
    signs = (0,) * QUIET_SYMBOLS + (1,)
    ramped = bench.aligned(found, signs)
    plot = bench.run(corner, "ramp", ramped, step=STEP, max_step=MAX_STEP, fine_spacing=None,
                     extra=NODES + bench.BIAS_NODES, ramp=RAMP)
    t = np.real(plot["time"])

    # One sample a clock period, at the comparator strobe, from half the ramp on
    strobes = np.array([s for s in ramped.strobes() if s >= RAMP / 2])
    samples = {node: pattern.sample(t, np.real(plot[node]), strobes)
               for node in dict.fromkeys(NODES + bench.BIAS_NODES)}
    samples["output common mode"] = pattern.sample(
        t, 0.5 * np.real(plot["v(out_p)"] + plot["v(out_n)"]), strobes)
    settled, slowest = startup.settle_time(strobes[:-1], {k: v[:-1] for k, v in samples.items()})
    held = bench.outputs(plot, ramped)[-1]

    bench.report(settle_ns=max(settled - RAMP, 0.0) * 1e9,
                 symbol_after_ramp_mv=held * 1e3,
                 symbol_from_rest_mv=reference * 1e3,
                 symbol_error_pct=100 * (held / reference - 1))
    print(f"# slowest to settle: {slowest}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, pattern.MeasureError, bench.raw.RawFileError) as error:
        sys.exit(f"startup: {error}")
