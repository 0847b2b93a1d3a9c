# ==============================================================================
# stability.py    Edwards-Sinsky mu of the LNA two-port
# ==============================================================================

import sys

from uwbmeas.sparams import MeasureError, mu, read_plot, run_folder, smallest, swap_ports, two_port

START = 0.1e9
STOP = 30e9


def figures(frequency, s):
    mu_input, at_input = smallest(frequency, mu(s), START, STOP)
    mu_output, at_output = smallest(frequency, mu(swap_ports(s)), START, STOP)
    return {
        "mu_min": float(mu_input),
        "mu_min_ghz": float(at_input) / 1e9,
        "mu_prime_min": float(mu_output),
        "mu_prime_min_ghz": float(at_output) / 1e9,
    }


def main():
    try:
        frequency, s = two_port(read_plot(run_folder() / "stability.raw"))
        values = figures(frequency, s)
    except MeasureError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
