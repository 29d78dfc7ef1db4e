#!/usr/bin/env python3
"""Crossings record"""

import csv
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from record import FIGURE, run_name, table, write_results  # noqa: E402


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def figures(spec_dir, bench, corner):
    log = spec_dir / bench / corner / "run.log"
    found = {}
    if not log.is_file():
        return found
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and number(match[2]) is not None:
            found.setdefault(match[1], []).append(number(match[2]))
    return {name: shown(values) for name, values in found.items()}


def shown(values):
    if len(values) == 1 or min(values) == max(values):
        return f"{values[0]:.5g}"
    return f"{min(values):.5g} to {max(values):.5g}"


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: crossings_record.py CONFIG OUT_DIR CORNERS DOC")
    config = tomllib.loads(Path(sys.argv[1]).read_text())
    spec_dir = Path(sys.argv[2]) / "spec"
    corners = [name for name in sys.argv[3].split(",") if name]
    doc = Path(sys.argv[4])
    benches = [bench["name"] for bench in config.get("bench", [])]
    rows = {row["name"]: row for row in config.get("spec", [])}

    # Read the row values and verdicts that signoff wrote
    values_file, table_file = spec_dir / "values.csv", spec_dir / "table.md"
    if not values_file.is_file() or not table_file.is_file():
        sys.exit(f"crossings: no values.csv or table.md under {spec_dir}; the run did not finish")
    values = {}
    with values_file.open() as stream:
        for entry in csv.DictReader(stream):
            values[(entry["row"], entry["where"])] = entry["value"]
    status = {}
    abouts = {row.get("about", name): name for name, row in rows.items()}
    for line in table_file.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) >= 8 and cells[0] in abouts:
            status[abouts[cells[0]]] = (cells[7], cells[4])

    # Print every figure of every run
    every = {}
    for bench in benches:
        for corner in corners:
            found = figures(spec_dir, bench, corner)
            every[(bench, corner)] = found
            if not found:
                print(f"crossings: {bench} at {corner} printed no figure")
            for name, value in found.items():
                print(f"crossings: {bench}.{name} = {value} at {corner}")

    # Print the rows that are not met
    failures = 0
    for name in rows:
        verdict, where = status.get(name, ("not run", ""))
        if not verdict.startswith("met"):
            failures += 1
            print(f"crossings: FAIL row {name}: {verdict} at {where}")

    # Write the results into the document
    commit, when = run_name()
    row_lines = []
    for name, row in rows.items():
        limit = ", ".join(part for part in (
            f"at least {row['min']}" if "min" in row else "",
            f"at most {row['max']}" if "max" in row else "") if part)
        cells = [f"{float(values[(name, corner)]):.5g}" if (name, corner) in values else "" for corner in corners]
        verdict, where = status.get(name, ("not run", ""))
        row_lines.append([f"`{name}`", f"{limit} {row.get('unit', '')}".strip(), *cells,
                          verdict + (f" (worst at {where})" if where else "")])
    figure_lines = []
    for bench in benches:
        names = []
        for corner in corners:
            names += [name for name in every[(bench, corner)] if name not in names]
        for name in names:
            figure_lines.append([f"`{bench}.{name}`", *[every[(bench, corner)].get(name, "") for corner in corners]])

    results = [
        "## Results",
        "",
        f"Run on commit {commit}, {when}, at {', '.join(corners)}. "
        f"{failures} of {len(rows)} rows were not met.",
        "",
        table(["Row", "Limit", *corners, "Status"], row_lines),
        "",
        "Every figure that the benches printed:",
        "",
        table(["Figure", *corners], figure_lines),
        "",
    ]
    write_results(doc, "Crossings", results)
    print(f"crossings: {len(rows) - failures} rows met, {failures} not met; written to {doc}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
