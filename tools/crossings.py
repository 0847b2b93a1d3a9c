# ==============================================================================
# crossings.py    Receiver benches at the corner crossings, into doc/crossings.rst
# ==============================================================================

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from results_table import corners_of, entries_of, rows_of  # noqa: E402
CONFIG = "crossings/receiver.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"


def describe(corner):
    passives = {corner[key] for key in ("res", "cap", "hbt")}
    kinds = (f"{passives.pop()} passives and HBTs" if len(passives) == 1 else
             f"{corner['res']} resistors, {corner['cap']} capacitors, {corner['hbt']} HBTs")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']} C, {kinds}"


# the crossings are the corners of CONFIG beyond the locked ones
LOCKED = set(corners_of("signoff/receiver.toml"))
CROSSINGS = {corner["name"]: describe(corner) for corner in entries_of(CONFIG, "corner")
             if corner["name"] not in LOCKED}
BENCHES = {
    "frontend": "lna, transformer, splitter",
    "noise": "lna, transformer, splitter",
    "stability": "lna, transformer",
    "template": "template_generator",
    "core": "multiplier, integrator",
    "cmfb": "multiplier, integrator",
    "hold": "multiplier, integrator",
    "headroom": "template_generator, multiplier, integrator",
    "pattern": "the whole receiver",
}
# Two rows can share one description (function_typical and integrated_output), so each
# description keeps, in the configuration's order, whether its rows are set at typical only.
TYPICAL_ONLY = {}
for entry in rows_of("signoff/receiver.toml"):
    TYPICAL_ONLY.setdefault(entry["about"], []).append(entry.get("corners") == ["typical"])
PATTERN_FIGURES = ("output_min_mv", "rf_peak_mv", "template_peak_mv", "alignment_ps", "walk_pct",
                   "sign_asymmetry_pct", "carry_mv", "power_mw")


def simulate(bench, corner):
    folder = OUT / f"{bench}.{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                           "-j", "1", "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return collect(bench, corner, done.returncode)


def collect(bench, corner, code):
    folder = OUT / f"{bench}.{corner}"
    table = folder / "spec" / "table.md"
    rows = []
    if table.exists():
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) == 8:
                rows.append(cells)
    figures = {}
    log = folder / "spec" / bench / corner / "command.log"
    if log.exists():
        for line in log.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name in PATTERN_FIGURES:
                figures[name] = value.strip()
    return bench, corner, code, rows, figures


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode:
        return "a tree outside git"
    return f"commit {head.stdout.strip()}" + (" with local changes" if dirty.stdout.strip() else "")


def rst(results, source):
    lines = [
        "=====================",
        "Receiver at crossings",
        "=====================",
        "",
        ".. This file is written by tools/crossings.py (make crossings); do not edit it.",
        "",
        "Each block's shortest benches and the whole receiver's pattern bench were run once,",
        "without mismatch, at the crossings of the corners that the specification's ranges",
        "allow, with",
        f"``signoff sim {CONFIG} BENCH --corner CROSSING --samples 0``. The multiplier and",
        "integrator are simulated from their extraction (``make pex``) and the other blocks",
        f"from their schematics. These figures come from {source}. The crossings are listed",
        "below.",
        "",
    ]
    lines += [f"* ``{name}``: {text}" for name, text in CROSSINGS.items()]
    lines += ["", "Every row that the benches judge is given below, failures too. signoff judges the",
              "rows that the specification sets at typical only (power among them) at a crossing",
              "too, against the same limit, and they are marked as not set there.", "",
              ".. list-table::", "   :header-rows: 1", "   :widths: 12 14 40 14 12 8 20", "",
              "   * - Bench", "     - Crossing", "     - Row", "     - Limit", "     - Figure",
              "     - Unit", "     - Status"]
    for bench, corner, code, rows, _ in results:
        if not rows:
            lines += [f"   * - {bench}", f"     - {corner}", "     - no row was judged",
                      "     -", "     -", "     -", f"     - run failed (exit {code})"]
        seen = {}
        for row, limit, worst, unit, _, _, _, status in rows:
            index = seen[row] = seen.get(row, -1) + 1
            flags = TYPICAL_ONLY.get(row, [])
            if index < len(flags) and flags[index]:
                status = "not set here (typical only)"
            lines += [f"   * - {bench}", f"     - {corner}", f"     - {row}", f"     - {limit}",
                      f"     - {worst}", f"     - {unit}", f"     - {status}"]
    patterns = [(corner, figures) for bench, corner, _, _, figures in results if bench == "pattern"]
    lines += ["", "The pattern bench prints the figures below at each crossing (output_min_mv is the",
              "smallest output times the sent sign over the 16 symbols, against 80 mV).", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Crossing"]
    lines += [f"     - {name}" for name in PATTERN_FIGURES]
    for corner, figures in patterns:
        lines += [f"   * - {corner}"] + [f"     - {figures.get(name, 'not printed')}" for name in PATTERN_FIGURES]
    lines += ["", "The blocks of each bench are listed below.", ""]
    lines += [f"* ``{bench}``: {cells}" for bench, cells in BENCHES.items()]
    return "\n".join(lines) + "\n"


def main():
    source = commit()
    jobs = [(bench, corner) for bench in BENCHES for corner in CROSSINGS]
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))
    DOC.write_text(rst(results, source))
    failed = [f"{bench} at {corner}" for bench, corner, code, rows, _ in results if not rows]
    print(f"wrote {DOC.relative_to(ROOT)}; {len(results) - len(failed)} of {len(results)} runs judged rows")
    if failed:
        sys.exit("no rows from: " + ", ".join(failed))


if __name__ == "__main__":
    main()
