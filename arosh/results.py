# ============================================================================
# results.py  Results table of a sign-off run for the README
# ============================================================================

"""Prints the rows of a signoff run as a Markdown table, with each corner.

Reads the rows from the configuration and its included limits, and the
figures and verdicts from the spec/values.csv and spec/table.md that
`signoff run` leaves in its output folder.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


def rows(config):
    """[[spec]] rows of a configuration and the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    found = []
    if "include" in data:
        found += rows(data["include"])
    return found + data.get("spec", [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def nearest_bound(values, row):
    """The value that lies nearest its bound, as signoff judges a row."""
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    return max(values, key=lambda value: abs(value - (row["min"] + row["max"]) / 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", help="signoff/arosh.toml")
    parser.add_argument("run", help="the run's output folder, e.g. build/signoff/arosh")
    args = parser.parse_args(argv)
    spec = Path(args.run) / "spec"

    verdicts = {}
    for line in (spec / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        verdicts[cells[0]] = cells[-1]

    values, sources = {}, {}
    for entry in csv.DictReader((spec / "values.csv").open()):
        corner = entry["where"].split(",")[0]
        values.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
        sources[entry["row"]] = entry["netlist"]

    print("| Row | Limit | tt | ss_cold | ff_hot | Unit | Status | Netlist |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows(args.config):
        measured = values.get(row["name"], {})
        cells = [f"{nearest_bound(measured[c], row):.4g}" if c in measured else "" for c in CORNERS]
        about = row.get("about", row["name"])
        if row.get("samples"):
            about += f" ({row['samples']} samples, {row.get('statistic', 'each')})"
        status = verdicts.get(row.get("about", row["name"]), "not run")
        print(f"| {about} | {limit_text(row)} | {' | '.join(cells)} | {row.get('unit', '')} "
              f"| {status} | {sources.get(row['name'], '')} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
