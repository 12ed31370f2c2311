"""The datasheet's table of rows, written from what a sign-off run leaves in its folder."""

import argparse
import csv
import json
import os
import re
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot"]
START = "<!-- rows of {name}: written by `python3 -m pearl.datasheet` from its sign-off run; edit the generator, not this table -->"
END = "<!-- end of rows of {name} -->"
STATUS = {"pass": "met", "fail": "**missed**", "error": "**no figure**", "n/a": "n/a"}
SOURCES = {"model": "model (schematic block runs)", "logic": "RTL and kit gates", "flow": "routed logic"}
NETLISTS = {"schematic": "schematic", "layout": "extracted layout"}


class DatasheetError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and of the files it includes, in file order."""
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    rows = []
    if "include" in table:
        rows += rows_of(os.path.join(os.path.dirname(config), os.path.basename(table["include"])))
    return rows + table.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f">= {row['min']}{unit}"
    if "max" in row:
        return f"<= {row['max']}{unit}"
    raise DatasheetError(f"row {row['name']} has no limit")


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                number = float(record["value"])
            except (KeyError, ValueError) as error:
                raise DatasheetError(f"{path}: unreadable value in {record}") from error
            values.setdefault(record["row"], []).append((record["where"], number, record["netlist"]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_status(path):
    with open(path) as handle:
        report = json.load(handle)
    try:
        items = report["checks"]["spec"]["items"]
    except KeyError as error:
        raise DatasheetError(f"{path}: no spec check") from error
    return {item["name"]: STATUS.get(item["status"], item["status"]) for item in items}


def read_stretch_status(path):
    """Stretch rows gate nothing and are left out of the report's items, so their status comes from the table."""
    status = {}
    with open(path) as handle:
        for line in handle:
            cells = [part.strip() for part in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[7].endswith("(stretch)"):
                status[cells[0]] = cells[7].replace(" on the schematic", "").replace(" extracted", "")
    return status


def misses(row, number):
    return ("min" in row and number < row["min"]) or ("max" in row and number > row["max"])


def cell(row, entries, corner):
    """Values at one corner, a value outside the limit in bold; samples and statistics keep their own label."""
    shown = []
    for where, number, _ in entries:
        text = f"**{number:.4g}**" if misses(row, number) else f"{number:.4g}"
        if where == corner:
            shown.append(text)
        elif where.startswith(corner + " ") or where.startswith(corner + ","):
            label = re.sub(r"^" + corner + r"[ ,]+", "", where)
            shown.append(f"{text} ({label})")
    return ", ".join(shown)


def table(rows, values, status, stretch_status):
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Source | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        if row.get("stretch"):
            state = stretch_status.get(row.get("about", ""))
        else:
            state = status.get(name)
        if state is None:
            raise DatasheetError(f"row {name} is not in the report")
        entries = values.get(name, [])
        missed = [number for _, number, _ in entries if misses(row, number)]
        if missed and state.startswith("met"):
            raise DatasheetError(f"row {name}: the run reports it met, but {missed[0]:.4g} lies outside "
                                 f"{limit_text(row)}")
        bench = row["figure"].split(".")[0]
        if bench in SOURCES:
            netlists = [SOURCES[bench]]
        else:
            netlists = sorted({NETLISTS.get(netlist, netlist) for _, _, netlist in entries}) or ["-"]
        lines.append(f"| {name} | {limit_text(row)} | {cell(row, entries, 'tt')} | "
                     f"{cell(row, entries, 'ss_cold')} | {cell(row, entries, 'ff_hot')} | {', '.join(netlists)} | {state} |")
    return "\n".join(lines)


# REDUNDANCY BUDGET
# Each sub-ADC's worst threshold error, its aperture and three sigma of the comparator offset must lie
# inside +-50 mV of the +-62.5 mV redundancy. The offset is sampled at tt only, so its sigma stands at
# every corner.
FAMILIES = [("sub-ADC1", "sub1"), ("sub-ADC2", "sub2"), ("sub-ADC3", "sub3"), ("flash", "flash")]
BUDGET_MV = 50.0
SIGMA_ROW = "comparator_offset_sigma"


def budget(values):
    """Worst threshold error plus aperture plus 3 sigma of offset, per sub-ADC and corner."""
    sigmas = [number for where, number, _ in values.get(SIGMA_ROW, []) if where.startswith("tt")]
    if len(sigmas) != 1:
        raise DatasheetError(f"{SIGMA_ROW}: {len(sigmas)} figures at tt, one needed")
    sigma = sigmas[0]
    lines = [f"| Sub-ADC | tt | ss_cold | ff_hot |", "|---|---|---|---|"]
    for label, family in FAMILIES:
        cells = []
        for corner in CORNERS:
            terms = {}
            for term in ("threshold", "aperture"):
                found = [number for where, number, _ in values.get(f"{family}_{term}", []) if where == corner]
                if len(found) > 1:
                    raise DatasheetError(f"{family}_{term}: {len(found)} figures at {corner}")
                terms[term] = found[0] if found else None
            missing = [term for term, value in terms.items() if value is None]
            if missing:
                cells.append(f"no figure ({', '.join(missing)})")
                continue
            total = abs(terms["threshold"]) + abs(terms["aperture"]) + 3 * sigma
            text = f"{total:.1f} mV"
            cells.append(f"**{text}**" if total > BUDGET_MV else text)
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def replace_block(text, name, block):
    start, end = START.format(name=name), END.format(name=name)
    if text.count(start) != 1 or text.count(end) != 1:
        raise DatasheetError(f"the datasheet must hold the row markers of {name} exactly once")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return head + start + "\n\n" + block + "\n\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--configs", nargs="+", default=["pearl_adc", "mdac1"])
    parser.add_argument("--runs", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    with open(args.datasheet) as handle:
        text = handle.read()
    for name in args.configs:
        run = os.path.join(args.runs, name)
        block = table(rows_of(os.path.join("signoff", name + ".toml")),
                      read_values(os.path.join(run, "spec", "values.csv")),
                      read_status(os.path.join(run, "report.json")),
                      read_stretch_status(os.path.join(run, "spec", "table.md")))
        text = replace_block(text, name, block)
        if name == "pearl_adc":
            text = replace_block(text, "budget", budget(read_values(os.path.join(run, "spec", "values.csv"))))
    with open(args.datasheet, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
