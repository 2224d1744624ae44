"""Writes the results table of the datasheet (doc/results.rst) and of the README from the reports of
one finished `signoff run` of each configuration.

    python3 doc/make_results.py BUILD RUN

BUILD is the build/ folder of the tree that ran (for CI, the clone's), RUN names that run in the text.
"""
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("slice", "dqs_delay_line")
CORNERS = ("tt", "ss", "ff")
SOURCES = {"schematic": "schematic", "layout": "extracted layout", "netlist": "netlist"}
# Where signoff says only "configured" (every cell of the bench drawn, or no cell at all), the bench
# tells what was simulated. The lane and train benches hold the drawn delay line among schematic cells.
CONFIGURED = {"delay": "extracted layout", "logic": "logic (Icarus)", "ibis": "schematic"}
WITH_DRAWN_LINE = ("lane", "train")
README_BEGIN = "<!-- results table: written by doc/make_results.py, edit the generator -->"
README_END = "<!-- end of results table -->"


class ResultsError(Exception):
    pass


def read_rows(name, root=ROOT):
    """The [[spec]] rows of a configuration and of the files it includes, in file order."""
    rows = []
    path = root / "signoff" / f"{name}.toml"
    seen = set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultsError(f"{path} is unreadable: {error}") from None
        includes = table.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(root / include)
        rows.extend(table.get("spec", []))

    load(path)
    return rows


def read_values(path):
    """Row name -> list of (where, value, unit, netlist) from a spec/values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise ResultsError(f"{path} has columns {reader.fieldnames}")
            for line in reader:
                try:
                    number = float(line["value"])
                except ValueError:
                    raise ResultsError(f"{path}: {line['row']} at {line['where']} has value {line['value']!r}") from None
                values.setdefault(line["row"], []).append((line["where"], number, line["unit"], line["netlist"]))
    except OSError as error:
        raise ResultsError(f"{path} is unreadable: {error}") from None
    return values


def read_status(path):
    """Row name -> (status, pending reason or '') from the spec check of a report.json."""
    try:
        report = json.loads(Path(path).read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ResultsError(f"{path} has no spec check: {error}") from None
    return {item["name"]: (item["status"], item.get("pending", "")) for item in items}


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"exactly {number(row['min'])}{unit}"
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    if "max" in row:
        return f"at most {number(row['max'])}{unit}"
    raise ResultsError(f"row {row['name']} has no limit")


def corner_cells(entries):
    """The tt, ss and ff cells of one row: a value, the range over a corner's mismatch samples, or the
    bounds of a statistic over them."""
    cells = []
    for corner in CORNERS:
        found = [(where, value) for where, value, _, _ in entries if re.match(rf"{corner}\b", where)]
        values = [value for _, value in found]
        statistic = {where.split(", ", 1)[1] for where, _ in found if ", " in where}
        if not found:
            cells.append("")
        elif statistic:
            cells.append(f"{number(min(values))} to {number(max(values))} ({', '.join(sorted(statistic))})")
        elif len(found) == 1:
            cells.append(number(values[0]))
        else:
            cells.append(f"{number(min(values))} to {number(max(values))} ({len(found)} samples)")
    return cells


def stretch_status(row, entries):
    """A stretch row gates nothing, so the report lists no item for it: judge its values here."""
    if not entries:
        return "fail"
    inside = all(row.get("min", value) <= value <= row.get("max", value) for _, value, _, _ in entries)
    return "pass" if inside else "fail"


def status_text(row, status, pending):
    if status == "pass":
        text = "met"
    elif row.get("stretch"):
        text = "not met"
    elif pending:
        text = "open"
    else:
        text = "failed"
    return f"{text} (stretch)" if row.get("stretch") else text


def source_text(row, entries):
    bench = row["figure"].split(".")[0]
    netlists = set()
    for _, _, _, netlist in entries:
        if netlist == "configured":
            netlists.add(CONFIGURED.get(bench, "configured netlists"))
        elif netlist == "schematic" and bench in WITH_DRAWN_LINE:
            netlists.add("schematic, extracted delay line")
        else:
            netlists.add(SOURCES.get(netlist, netlist))
    source = ", ".join(sorted(netlists)) if netlists else "not run"
    if "(model)" in row.get("about", ""):
        return f"model ({source})"
    return source


def table_rows(build, root=ROOT):
    """One list of cells for every row of every configuration."""
    lines = []
    for name in CONFIGURATIONS:
        folder = Path(build) / "signoff" / name
        values = read_values(folder / "spec" / "values.csv")
        status = read_status(folder / "report.json")
        for row in read_rows(name, root):
            entries = values.get(row["name"], [])
            if row["name"] not in status:
                if not row.get("stretch"):
                    raise ResultsError(f"{folder / 'report.json'} has no item for row {row['name']}")
                status[row["name"]] = (stretch_status(row, entries), "")
            about = re.sub(r"\s*\((model|transistors|schematic)\)", "", row.get("about", row["name"])).split(". ")[0]
            lines.append([row["name"], about, limit_text(row), *corner_cells(entries), source_text(row, entries),
                          status_text(row, *status[row["name"]])])
    return lines


HEADER = ["Row", "What", "Limit", "tt", "ss", "ff", "Source", "Status"]


def rst_table(lines, run):
    text = [f".. Written by doc/make_results.py from the reports of {run}; edit the generator, not this file.", "",
            f"Every row of both configurations, from {run}. The source says whether a figure comes from the",
            "model, the schematic or the extracted layout. A range is over the fixed-seed mismatch samples of",
            "that corner. Open rows stand in ``signoff/pending`` with their reasons.", "",
            ".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADER] + lines:
        text.append(f"   * - {cells[0] or ' '}")
        text += [f"     - {cell or ' '}" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def markdown_table(lines, run):
    text = [README_BEGIN, "", f"Every row of both configurations, from {run}. The source says whether a figure",
            "comes from the model, the schematic or the extracted layout. A range is over the fixed-seed",
            "mismatch samples of that corner. Open rows stand in `signoff/pending` with their reasons.", "",
            "| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    text += ["| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |" for cells in lines]
    return "\n".join(text + ["", README_END])


def write(build, run, root=ROOT):
    lines = table_rows(build, root)
    (root / "doc" / "results.rst").write_text(rst_table(lines, run))
    readme = root / "README.md"
    text = readme.read_text()
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise ResultsError(f"{readme} must hold the results markers once each")
    start = text.index(README_BEGIN)
    end = text.index(README_END) + len(README_END)
    readme.write_text(text[:start] + markdown_table(lines, run) + text[end:])


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        write(argv[1], argv[2])
    except ResultsError as error:
        print(f"make_results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
