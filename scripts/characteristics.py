# ------------------------------------------------------------------
# characteristics.py   datasheet table from a sign-off report
# ------------------------------------------------------------------
# Usage: python3 scripts/characteristics.py SPEC_FOLDER RUN_NAME OUTPUT
# from the project's root. SPEC_FOLDER is the spec folder of a signoff
# run of signoff/pickup_mixer.toml, holding values.csv and a folder for
# each bench's runs, and RUN_NAME names that run.
import csv
import glob
import os
import sys
import tomllib

CONFIG = "signoff/pickup_mixer.toml"
CORNERS = ["typical", "slow_cold", "fast_hot"]
CONFIGURED = {"logic": "RTL in Icarus", "flow": "OpenROAD flow", "mixer_core": "layout"}


# A bench's runs read the drawn core extracted where their netlist holds
# Magic's extraction of it.
def bench_source(spec_folder, bench, printed):
    netlists = glob.glob(os.path.join(spec_folder, bench, "*", "cells.spice"))
    if printed != "schematic" or not netlists:
        return CONFIGURED.get(bench, printed)
    with open(netlists[0]) as handle:
        extracted = "extracted by Magic" in handle.read()
    return "extracted core, other blocks schematic" if extracted else "schematic"


def load_rows():
    rows = []
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    include = config.get("include", [])
    for path in [include] if isinstance(include, str) else include:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    rows += config.get("spec", [])
    return rows


# Figures by row and corner, and the netlists that signoff printed for
# each row
def load_values(path):
    values = {}
    sources = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        for field in ("row", "where", "value", "unit", "netlist"):
            if field not in (reader.fieldnames or []):
                sys.exit(f"characteristics: {path} has no column {field}")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                sys.exit(f"characteristics: {path}: row {record['row']} at {record['where']} reads {record['value']!r}")
            corner = record["where"].split()[0].rstrip(",")
            if corner not in CORNERS:
                corner = record["where"]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
            sources.setdefault(record["row"], set()).add(record["netlist"])
    return values, sources


def shown(numbers):
    def one(number):
        if number == 0 or 0.01 <= abs(number) < 1e5:
            return f"{number:.4g}"
        return f"{number:.3g}"
    if len(numbers) == 1:
        return one(numbers[0])
    return f"{one(min(numbers))} to {one(max(numbers))} ({len(numbers)})"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "none"


def table(rows, values, printed_sources, spec_folder):
    header = ["Row", "Figure"] + CORNERS + ["Unit", "Limit", "From"]
    lines = []
    for row in rows:
        name = row["name"]
        if name not in values:
            sys.exit(f"characteristics: the report has no figure for row {name}")
        cells = [name + (" (stretch)" if row.get("stretch") else ""), row["about"]]
        by_corner = values[name]
        if set(by_corner) - set(CORNERS):
            cells += [shown(sum(by_corner.values(), []))] + [""] * (len(CORNERS) - 1)
        else:
            cells += [shown(by_corner[corner]) if corner in by_corner else "" for corner in CORNERS]
        bench = row["figure"].split(".")[0]
        sources = sorted(bench_source(spec_folder, bench, source) for source in printed_sources[name])
        if bench == "model":
            sources = ["model, with parameters from the " + ", ".join(sources)]
        cells += [row.get("unit", ""), limit(row), ", ".join(sources)]
        lines.append(cells)

    out = [".. list-table::", "   :header-rows: 1", "   :widths: 14 30 11 11 11 5 10 10", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return out


# Rows of the 868 MHz band end in _868; each has a twin at 433.92 MHz,
# named without it, except the noise figure's.
TWINS = {"nf_dsb_868": "noise_figure"}


def bands(rows, values):
    by_name = {row["name"]: row for row in rows}
    pairs = []
    for row in rows:
        name = row["name"]
        if not name.endswith("_868"):
            continue
        twin = TWINS.get(name, name[: -len("_868")])
        if twin not in by_name:
            sys.exit(f"characteristics: row {name} has no twin {twin} at 433.92 MHz")
        pairs.append((by_name[twin], row))
    if not pairs:
        return []
    header = ["Rows", "Unit", "Limit"] + [f"{corner}, 433.92 MHz" for corner in CORNERS] \
        + [f"{corner}, 868.3 MHz" for corner in CORNERS]
    lines = []
    for low, high in pairs:
        cells = [f"{low['name']}, {high['name']}" + (" (stretch)" if high.get("stretch") else ""),
                 high.get("unit", ""), limit(high)]
        for row in (low, high):
            if row["name"] not in values:
                sys.exit(f"characteristics: the report has no figure for row {row['name']}")
            by_corner = values[row["name"]]
            cells += [shown(by_corner[corner]) if corner in by_corner else "" for corner in CORNERS]
        lines.append(cells)
    out = ["", "The rows of the two bands side by side, from the same run:", "",
           ".. list-table::", "   :header-rows: 1", "   :widths: 22 6 10 10 10 10 10 10 10", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return out


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: python3 scripts/characteristics.py SPEC_FOLDER RUN_NAME OUTPUT")
    spec_folder, run_name, output = sys.argv[1:]
    rows = load_rows()
    values, printed_sources = load_values(os.path.join(spec_folder, "values.csv"))

    text = [
        ".. Generated by scripts/characteristics.py from spec/values.csv of a",
        ".. signoff run; do not edit.",
        "",
        "The table below gives every row of the specification and of the design",
        f"review as read from {run_name}. A row with samples gives the least",
        "and greatest figure and, in parentheses, the number of samples. The last",
        "column says whether the figure comes from the schematic, the extracted",
        "core or the channel model.",
        "",
    ]
    text += table(rows, values, printed_sources, spec_folder)
    text += bands(rows, values)
    with open(output, "w") as handle:
        handle.write("\n".join(text) + "\n")


main()
