"""Writes the results tables from a sign-off run: every row at every corner into the datasheet, and
each row's worst case into the README."""

import argparse
import csv
import re
import sys
from pathlib import Path

START = "<!-- results table: written by scripts/datasheet_table.py -->"
END = "<!-- end of results table -->"
SUMMARY_START = "<!-- results summary: written by scripts/datasheet_table.py -->"
SUMMARY_END = "<!-- end of results summary -->"

# ROW SOURCES
# Kind models prints "schematic" for every simulated row, so the source comes from what each bench
# simulates: the macro's benches run the drawn cells' extraction, the bias bench only the bias.
MODEL_BENCHES = {"model", "ook", "seq"}
SCHEMATIC_BENCHES = {"startup", "bias_loop"}
LAYOUT_BENCHES = {"rules"}
FLOW_BENCHES = {"flow"}


def source(config, bench):
    if config != "bobtrak":
        return f"extracted {config}"
    if bench == "model":
        return "model fitted on the extracted core"
    if bench == "seq":
        return "RTL and model"
    if bench in MODEL_BENCHES:
        return "model"
    if bench in FLOW_BENCHES:
        return "stock flow"
    if bench in SCHEMATIC_BENCHES:
        return "schematic bias"
    if bench in LAYOUT_BENCHES:
        return "drawn GDS"
    return "extracted core"


def rows_of(table):
    """The cells of signoff's table.md, one list a row, in its order, the status without "on the schematic"."""
    rows = []
    for line in table.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 8 or cells[0] in ("Row", "---") or set(cells[0]) <= {"-"}:
            continue
        cells[7] = cells[7].replace(" on the schematic", "")
        rows.append(cells)
    return rows


def replace_between(path, start, end, lines):
    text = path.read_text()
    if start not in text or end not in text:
        sys.exit(f"{path} has no markers {start}")
    head, rest = text.split(start, 1)
    tail = rest.split(end, 1)[1]
    path.write_text(head + "\n".join([start] + lines + [end]) + tail)


def figures_of(config_file):
    """Row name to (figure, bench) from the configuration and the locked limits it includes."""
    figures = {}
    files = [config_file]
    text = config_file.read_text()
    included = re.search(r'^include\s*=\s*"([^"]+)"', text, re.M)
    if included:
        files.append(config_file.parent.parent / included.group(1))
    for path in files:
        for block in re.split(r"^\[\[spec\]\]", path.read_text(), flags=re.M)[1:]:
            name = re.search(r'^name\s*=\s*"([^"]+)"', block, re.M)
            figure = re.search(r'^figure\s*=\s*"([^"]+)"', block, re.M)
            about = re.search(r'^about\s*=\s*"([^"]+)"', block, re.M)
            if name and figure:
                figures[name.group(1)] = (figure.group(1), about.group(1) if about else name.group(1))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="project root of the sign-off run, holding build/signoff/")
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--readme", default="README.md")
    arguments = parser.parse_args()

    run = Path(arguments.run)
    summary = [
        "",
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    lines = [
        "",
        f"From {arguments.label}.",
        "",
        "| Row | Limit | Corner | Value | Unit | Status | Source |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for config in ("bobtrak", "lna", "sampler", "holdbuf"):
        spec = run / "build" / "signoff" / config / "spec"
        values_file = spec / "values.csv"
        table_file = spec / "table.md"
        if not values_file.exists() or not table_file.exists():
            sys.exit(f"no values or table in {spec}")
        figures = figures_of(Path("signoff") / f"{config}.toml")
        values = {}
        with values_file.open() as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], []).append(record)

        abouts = {about: name for name, (figure, about) in figures.items()}
        for cells in rows_of(table_file):
            about, limit, status = cells[0], cells[1], cells[7]
            name = abouts.get(about)
            if name is None:
                sys.exit(f"{config}: no row is about '{about}'")
            bench = figures[name][0].split(".")[0]
            summary.append("| " + " | ".join(cells[:8] + [source(config, bench)]) + " |")
            records = values.get(name, [])
            if not records:
                lines.append(f"| {about} | {limit} | | | | {status} | {source(config, bench)} |")
                continue
            for record in records:
                value = float(record["value"])
                lines.append(f"| {about} | {limit} | {record['where']} | {value:.4g} | {record['unit']} "
                             f"| {status} | {source(config, bench)} |")
    lines.append("")
    summary.append("")

    replace_between(Path(arguments.datasheet), START, END, lines)
    replace_between(Path(arguments.readme), SUMMARY_START, SUMMARY_END, summary)


if __name__ == "__main__":
    main()
