# ==============================================================================
# ber.py    Bit error rate of the behavioural model against input SNR
# ==============================================================================

import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from uwbmeas import bench, stimulus  # noqa: E402
from uwbmeas.model import MeasureError, run_model  # noqa: E402

CONFIG = "signoff/receiver.toml"
CORNERS = ("typical", "slow_hot")
SNR_DB = (0.0, 3.0, 6.0, 9.0, 12.0, 15.0)
ERRORS = 20                 # stop a point at this many errors
SYMBOLS = 2000              # or at this many symbols
CHUNK = 400
RESISTANCE = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0
SIGNS_SEED = 11

# ------------------------------------------------------------------------------
# Parameters and timing from the model bench
# ------------------------------------------------------------------------------


def parameters(corner, folder):
    run = folder / "run"
    done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(run)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / "model_bench.txt").write_text(done.stdout + done.stderr)
    bench_folder = run / "spec" / "model" / corner
    par = bench_folder / "model_noisy.par"
    # signoff sim exits non-zero for a missed row too, so the bench's own output decides
    if f"model {corner}: " not in done.stdout or not par.exists():
        raise MeasureError(f"model bench failed at {corner}; see {folder / 'model_bench.txt'}")
    values = {}
    for line in par.read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    first = (bench_folder / "stimulus.txt").read_text().splitlines()[0].split()
    return values, [float(first[0]), float(first[2]), float(first[3])]


def compression(corner):
    """The model's output compression at this corner, from make linearity's record."""
    path = ROOT / "doc" / "compression.csv"
    if not path.exists():
        raise MeasureError("doc/compression.csv is missing; run make linearity first")
    for line in path.read_text().splitlines():
        fields = line.split(",")
        if fields[0] == corner:
            return float(fields[3])
    raise MeasureError(f"doc/compression.csv has no row for {corner}")


def pulse_energy():
    """Energy of the source pulse into a matched load: A^2 sigma 3 sqrt(pi) / 4 over 4 R."""
    return bench.SOURCE_PEAK ** 2 * bench.SIGMA * 0.75 * math.sqrt(math.pi) / (4 * RESISTANCE)


# ------------------------------------------------------------------------------
# One SNR point
# ------------------------------------------------------------------------------


def point(corner, values, first, snr_db, folder):
    """Symbols and errors at one input Eb/N0, in chunks until ERRORS or SYMBOLS."""
    folder.mkdir(parents=True, exist_ok=True)
    source, centre, clock = first
    period = stimulus.SYMBOL_NS * 1e-9
    # the receiver's own noise at the EMF is what .noise gives beyond the source's 4kTR
    excess = max(values["noise_density_v2hz"] - 4 * BOLTZMANN * T0 * RESISTANCE, 0.0)
    n0 = pulse_energy() / 10 ** (snr_db / 10)
    density = 4 * RESISTANCE * n0 + excess
    rng = np.random.default_rng(SIGNS_SEED)
    symbols = errors = chunk = 0
    while errors < ERRORS and symbols < SYMBOLS:
        chunk += 1
        signs = rng.choice((-1, 1), CHUNK)
        rows = [f"{source + k * period:.9e} {s:d} {centre + k * period:.9e} {clock + k * period:.9e}\n"
                for k, s in enumerate(signs)]
        (folder / "stimulus.txt").write_text("".join(rows))
        par = dict(values, noise_density_v2hz=density, noise_seed=float(chunk))
        (folder / "model.par").write_text("".join(f"{k:<24} {v:.9g}\n" for k, v in par.items()))
        held, _ = run_model(folder, folder / "model.par", folder / "stimulus.txt")
        errors += int(np.sum(np.sign(held) != signs))
        symbols += CHUNK
    return {"corner": corner, "snr_db": snr_db, "symbols": symbols, "errors": errors,
            "ber": errors / symbols, "density_v2hz": density}


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.6), dpi=100)
    for corner in CORNERS:
        points = [r for r in rows if r["corner"] == corner]
        snr = [r["snr_db"] for r in points if r["errors"]]
        ber = [r["ber"] for r in points if r["errors"]]
        axis.semilogy(snr, ber, "o-", label=corner)
        for r in points:
            if not r["errors"]:
                axis.semilogy([r["snr_db"]], [1 / r["symbols"]], "v", color=axis.lines[-1].get_color())
    axis.set_xlabel("input Eb/N0 (dB)")
    axis.set_ylabel("bit error rate")
    axis.set_title("Behavioural model, estimate from .noise", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(csv_path, png_path):
    build = ROOT / "build" / "ber"
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        found = list(pool.map(lambda corner: parameters(corner, build / corner), CORNERS))
    jobs = [(corner, dict(values, output_compression_v=compression(corner)), first, snr,
             build / corner / f"snr_{snr:g}")
            for corner, (values, first) in zip(CORNERS, found) for snr in SNR_DB]
    with ThreadPoolExecutor(max_workers=8) as pool:
        rows = list(pool.map(lambda job: point(*job), jobs))
    lines = ["# Bit error rate of the behavioural model, an estimate from .noise.",
             "# Written by tools/ber.py (make ber). Eb is the source pulse's energy into 50 ohm,",
             "# N0 the antenna's noise density; the receiver's own noise beyond the source's",
             "# 4kTR comes from .noise at the same corner, and the output compression from",
             "# doc/compression.csv. A point stops at 20 errors or 2000 symbols.",
             "corner,snr_db,symbols,errors,ber,density_v2hz"]
    lines += [f"{r['corner']},{r['snr_db']:g},{r['symbols']},{r['errors']},{r['ber']:.4g},{r['density_v2hz']:.4g}"
              for r in rows]
    Path(csv_path).write_text("\n".join(lines) + "\n")
    plot(rows, png_path)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (MeasureError, bench.BenchError) as error:
        sys.exit(f"ber: {error}")
