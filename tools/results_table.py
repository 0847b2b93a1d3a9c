# ==============================================================================
# results_table.py    Markdown table of a sign-off run's figures, for the README
# ==============================================================================

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def entries_of(config, key):
    """Every [[key]] entry of a configuration and of the files it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    entries = []
    included = data.get("include")
    for name in ([included] if isinstance(included, str) else included or []):
        entries += entries_of(name, key)
    return entries + data.get(key, [])


def rows_of(config):
    return entries_of(config, "spec")


def corners_of(config):
    return tuple(corner["name"] for corner in entries_of(config, "corner"))


def limit(row):
    low, high = row.get("min"), row.get("max")
    text = " and ".join(part for part in (low is not None and f">= {low:g}",
                                          high is not None and f"<= {high:g}") if part)
    return text + (f" ({row['statistic']})" if "statistic" in row else "")


def margin(row, values):
    low, high = row.get("min"), row.get("max")
    slack = [v - low for v in values if low is not None] + [high - v for v in values if high is not None]
    return min(slack) if slack else None


def main():
    config, folder = sys.argv[1], Path(sys.argv[2])
    corners = corners_of(config)
    found = defaultdict(list)
    netlists = defaultdict(set)
    with open(folder / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].replace(",", " ").split()[0]
            found[record["row"], corner].append(float(record["value"]))
            netlists[record["row"]].add(record["netlist"])
    print("| Row | Limit | Unit | " + " | ".join(corners) + " | Margin | Netlist |")
    print("|---|---|---|" + "---:|" * len(corners) + "---:|---|")
    for row in rows_of(config):
        name = row["name"]
        cells, every = [], []
        for corner in corners:
            values = found.get((name, corner), [])
            every += values
            if not values:
                cells.append("")
            elif len(values) == 1:
                cells.append(f"{values[0]:.3g}")
            else:
                cells.append(f"{min(values):.3g} to {max(values):.3g}")
        slack = margin(row, every) if every else None
        print(f"| {name} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
              + f" | {'' if slack is None else f'{slack:.3g}'} | {', '.join(sorted(netlists[name])) or 'none'} |")


if __name__ == "__main__":
    main()
