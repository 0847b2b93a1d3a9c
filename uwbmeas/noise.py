# ==============================================================================
# noise.py    Noise figure of the front end from .noise
# ==============================================================================

import re
import sys

import numpy as np

from uwbmeas.sparams import MeasureError, in_band, read_plot, run_folder, vector

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_RESISTANCE = 50.0
SOURCE = "rsource"
START = 3.1e9
STOP = 10.6e9
REPORT_FREQUENCIES = (3.1e9, 6.85e9, 10.6e9)


def device_totals(vectors):
    """Output noise density of each device, leaving out its per-mechanism parts.

    ngspice writes onoise_DEVICE followed by onoise_DEVICE_MECHANISM for each
    mechanism, so a name that extends the device name just before it is a part.
    """
    totals = {}
    current = None
    for name in sorted(vectors):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if current is not None and device.startswith(current + "_"):
            continue
        current = device
        totals[device] = np.real(np.asarray(vectors[name]))
    return totals


def noise_factor(output, gain, source_output):
    """F referred to a 50 ohm source at T0 = 290 K.

    output and source_output are output noise densities in V/sqrt(Hz), the second
    from the source resistor alone, and gain is the voltage gain from the source
    EMF. The simulator holds the source resistor at the corner temperature, so its
    own term is taken out and replaced by the 290 K reference.
    """
    output = np.asarray(output, dtype=float)
    gain = np.asarray(gain, dtype=float)
    source_output = np.asarray(source_output, dtype=float)
    if np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise MeasureError("gain from the source is zero or not finite")
    added = output ** 2 - source_output ** 2
    if np.any(added < 0):
        raise MeasureError("source resistor noise exceeds the total output noise")
    return 1 + added / (4 * BOLTZMANN * T0 * SOURCE_RESISTANCE * gain ** 2)


def figures(vectors):
    frequency = np.real(np.asarray(vectors["frequency"]))
    output = np.real(np.asarray(vectors["onoise_spectrum"]))
    referred = np.real(np.asarray(vectors["inoise_spectrum"]))
    totals = device_totals(vectors)
    if SOURCE not in totals:
        raise MeasureError(f"no output noise of the source resistor {SOURCE!r}")
    if np.any(referred <= 0):
        raise MeasureError("input-referred noise is zero, so the gain is unknown")
    gain = output / referred
    factor = noise_factor(output, gain, totals[SOURCE])
    nf_db = 10 * np.log10(factor)

    band, band_nf = in_band(frequency, nf_db, START, STOP)
    _, band_factor = in_band(frequency, factor, START, STOP)
    values = {
        "nf_max_db": float(np.max(band_nf)),
        "nf_max_ghz": float(band[np.argmax(band_nf)]) / 1e9,
        "nf_average_db": float(10 * np.log10(np.trapezoid(band_factor, band) / (band[-1] - band[0]))),
    }

    added = output ** 2 - totals[SOURCE] ** 2
    for target in REPORT_FREQUENCIES:
        index = int(np.argmin(np.abs(frequency - target)))
        label = f"{frequency[index] / 1e9:.2f}".rstrip("0").rstrip(".").replace(".", "p")
        values[f"nf_{label}ghz_db"] = float(nf_db[index])
        for device, density in totals.items():
            if device == SOURCE:
                continue
            share = 100 * density[index] ** 2 / added[index]
            if share >= 0.5:
                name = re.sub(r"[^A-Za-z0-9]+", "_", device).strip("_")
                values[f"share_{name}_{label}ghz_pct"] = float(share)
    return values


def main():
    try:
        plot = read_plot(run_folder() / "noise.raw")
        for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            vector(plot, name)
        values = figures(plot.vectors)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
