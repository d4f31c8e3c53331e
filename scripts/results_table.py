#!/usr/bin/env python3
# Results tables of a sign-off run, for the datasheet and the README
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/nectar.toml", "signoff/nectar_bandgap_core.toml", "signoff/nectar_crossings.toml")
START = "<!-- results: written by scripts/results_table.py -->"
END = "<!-- results end -->"
OPEN_START = "<!-- open: written by scripts/results_table.py -->"
OPEN_END = "<!-- open end -->"
PENDING = ROOT / "signoff" / "pending"
# Longer names first, since ff_cold is part of ff_cold_low
CORNERS = {"ff_cold_low": "ff cold, passives low", "ss_res_low": "ss, passives low", "tt": "tt", "ss_cold": "ss",
           "ff_hot": "ff", "ff_cold": "ff cold"}


class TableError(ValueError):
    pass


def load(path):
    # A configuration with its included limits, rows in their file order
    path = ROOT / path
    data = tomllib.loads(path.read_text())
    rows = []
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        rows += load(name)["spec"]
    rows += data.get("spec", [])
    return {"spec": rows, "name": data.get("name", path.stem)}


def parse_table(path):
    # Rows of signoff's spec/table.md, by their 'about' text
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"{path}: no such file; run signoff first") from None
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise TableError(f"{path}: not a sign-off table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != len(header):
            raise TableError(f"{path}: unparsed line: {line}")
        rows[cells[0]] = dict(zip(header, cells))
    return rows


def source(figure, config):
    # What the figure was simulated or measured on
    if figure.startswith("model."):
        return "model, fitted on the extracted core"
    if figure.startswith("ctrl_tb."):
        return "RTL in Icarus"
    if figure.startswith("ctrl_flow."):
        return "routed layout of nectar_ctrl"
    if figure.startswith("block_"):
        return "schematic block"
    if figure.startswith("cosim."):
        return "extracted core, other blocks schematic, loader RTL in Icarus"
    if config.endswith("nectar_bandgap_core.toml"):
        return "extracted core"
    return "extracted core, other blocks schematic"


def verdict(status, stretch):
    # Met or missed; the source column says what was simulated
    if not status or status.startswith("not measured"):
        word = "not measured"
    else:
        word = status.split()[0]
    return word + (" (stretch)" if stretch else "")


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"exactly {row['min']:g}{unit}"
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def where(text, figure=""):
    # Logic figures have no analog corner: the testbench has none, the flow times its own three
    if figure.startswith("ctrl_tb."):
        return "no corner"
    if figure == "ctrl_flow.violations":
        return "routed block"
    if figure.startswith("ctrl_flow."):
        return "worst of ss 1.28 V, ss 1.60 V and ff 1.95 V"
    for name, short in CORNERS.items():
        text = text.replace(name, short)
    return text


def table(config, run):
    spec = load(config)
    found = parse_table(ROOT / "build" / "signoff" / spec["name"] / "spec" / "table.md")
    lines = ["| Row | Limit | Result | Worst at | Source | Status |", "|---|---|---|---|---|---|"]
    for row in spec["spec"]:
        entry = found.get(row.get("about", ""))
        if entry is None:
            raise TableError(f"{config}: row {row['name']} is not in the run's table")
        least, greatest, worst = entry["Least"], entry["Greatest"], entry["Worst"]
        result = worst if least == greatest else f"{least} to {greatest}"
        unit = f" {entry['Unit']}" if entry["Unit"] and result else ""
        lines.append(f"| {row['name']} | {limit(row)} | {result or 'none'}{unit} | {where(entry['Where'], row['figure']) or '-'} "
                     f"| {source(row['figure'], config)} | {verdict(entry['Status'], row.get('stretch'))} |")
    return f"Rows of `{config}`, {run}.\n\n" + "\n".join(lines)


def open_items():
    # Every row of signoff/pending, as a list
    try:
        lines = [line for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except FileNotFoundError:
        raise TableError(f"{PENDING}: no such file") from None
    items = []
    for line in lines:
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise TableError(f"{PENDING}: a row without its reason: {line}")
        items.append(f"- `{parts[0]}`: {parts[1].strip()}")
    return "These items of `signoff/pending` are open:\n\n" + "\n".join(items) if items else "Nothing is open."


def replace(text, start, end, body, path):
    if start not in text or end not in text:
        raise TableError(f"{path} has no markers {start} ... {end}")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{start}\n{body}\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the run's results tables into a document")
    parser.add_argument("document", help="markdown file holding the results markers")
    parser.add_argument("--run", required=True, help="the run that made the figures, for the caption")
    args = parser.parse_args(argv)
    path = Path(args.document)
    try:
        text = path.read_text()
        tables = "\n\n".join(table(config, args.run) for config in CONFIGS)
        text = replace(text, START, END, tables, path)
        text = replace(text, OPEN_START, OPEN_END, open_items(), path)
    except (TableError, OSError) as error:
        sys.exit(f"error: {error}")
    path.write_text(text)
    print(f"wrote the results tables and the open items into {path}")


if __name__ == "__main__":
    main()
