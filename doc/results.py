"""Writes the README's table of results from the values that a whole `signoff run` left.

    build/venv/bin/python doc/results.py build/signoff/pll/spec/values.csv "RUN"

RUN names the run (for example its date and commit). The table goes into README.md between the lines
<!-- results --> and <!-- /results -->, and says there that this script made it.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
BEGIN, END = "<!-- results -->", "<!-- /results -->"


def rows():
    """Every [[spec]] row of the configuration and its included limits, in order."""
    config = tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits.get("spec", []) + config.get("spec", [])


def pending():
    """Reasons of signoff/pending by row name, for rows NAME:spec:ROW."""
    reasons = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            reasons[parts[2]] = reason.strip()
    return reasons


def values(path):
    """Values by row, each a list of (where, value, netlist)."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise SystemExit(f"{path} is not a values table of signoff")
        for record in reader:
            try:
                number = float(record["value"])
            except ValueError:
                raise SystemExit(f"{path}: row {record['row']} has the value {record['value']!r}") from None
            found.setdefault(record["row"], []).append((record["where"], number, record["netlist"]))
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts) if parts else "printed"
    unit = row.get("unit", "")
    return f"{text} {unit}".strip() + (" (stretch)" if row.get("stretch") else "")


def statuses(path):
    """signoff's own status of each row, from the table.md beside values.csv, by the row's about text."""
    table_md = path.with_name("table.md")
    if not table_md.exists():
        raise SystemExit(f"{table_md} was not written")
    found = {}
    for line in table_md.read_text().splitlines()[2:]:
        cells = [part.strip().replace("\\|", "|") for part in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) != 8:
            raise SystemExit(f"{table_md}: a line does not have eight cells: {line}")
        found[cells[0]] = cells[7]
    return found


def cell(entries):
    """One value as it was printed, or the range of several."""
    numbers = [value for _, value, _ in entries]
    if not numbers:
        return "–"
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


def source_text(figure, netlists):
    """Where a row's value comes from: the netlists it ran on, and for the model, loop blocks and loop benches what was
    run on them."""
    bench = figure.split(".")[0]
    if bench in ("model", "loop_blocks"):
        return [f"model, from {netlist} block runs" for netlist in netlists]
    if bench == "loop":
        return [f"{netlist}, two-run fallback" for netlist in netlists]
    return netlists


def table(run, found, reasons, status_of):
    lines = [f"Values from {run}, on schematic netlists with estimated wire loads (nothing is drawn yet). "
             "A cell holds the value at that corner, or the range over the five mismatch samples at tt. "
             "Made by doc/results.py from that run's build/signoff/pll/spec/values.csv; do not edit by hand.",
             "",
             "| Row | Limit | tt | ss_hot | ff_cold | Samples at tt | Source | Status (signoff), and open reason |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows():
        name = row["name"]
        entries = found.get(name, [])
        by_corner = {corner: [e for e in entries if e[0] == corner] for corner in CORNERS}
        samples = [e for e in entries if e[0].startswith("tt sample")]
        sources = source_text(row["figure"], sorted({e[2] for e in entries}))
        status = status_of.get(row.get("about", name), "no status in this run")
        if name in reasons:
            status += f"; pending: {reasons[name]}"
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cell(by_corner[c]) for c in CORNERS)
                     + f" | {cell(samples)} | {', '.join(sources) or '–'} | {status} |")
    return "\n".join(lines)


def replace_block(begin, end, body):
    """Put body into README.md between the marker lines begin and end."""
    readme = ROOT / "README.md"
    text = readme.read_text()
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise SystemExit(f"README.md has no {begin} ... {end} block")
    new = f"{begin}\n{body}\n{end}"
    readme.write_text(pattern.sub(lambda _: new, text))


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    path, run = Path(sys.argv[1]), sys.argv[2]
    if not path.exists():
        raise SystemExit(f"{path} was not written; run `make test` first")
    replace_block(BEGIN, END, table(run, values(path), pending(), statuses(path)))


if __name__ == "__main__":
    main()
