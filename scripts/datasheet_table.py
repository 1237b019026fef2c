#!/usr/bin/env python3
"""Pitra datasheet table"""

import argparse
import csv
import fnmatch
import json
import math
import os
import re
import statistics
import sys
import tomllib

TYPICAL = "tt"
NO_BENCH = "there is no [[bench]] named"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Command benches simulate no netlist of the configuration, so their figures name what they run.
COMMAND_NETLISTS = {"model": "model", "sndr": "model", "seqbench": "RTL", "flow": "routed gates"}

STATISTICS = {
    "mean": lambda mean, sigma: [mean],
    "sigma": lambda mean, sigma: [sigma],
    "3sigma": lambda mean, sigma: [mean - 3 * sigma, mean + 3 * sigma],
}


class DatasheetError(Exception):
    pass


def read_config(path, root="."):
    """The [[spec]], [[bench]], [[corner]] and [[cell]] entries of a configuration and its includes."""
    full = os.path.join(root, path)
    if not os.path.isfile(full):
        raise DatasheetError(f"{full}: missing")
    with open(full, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{full}: {error}")
    merged = {"kind": data.get("kind", ""), "spec": [], "bench": [], "corner": [], "cell": []}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        inner = read_config(included, root)
        for key in ("spec", "bench", "corner", "cell"):
            merged[key] += inner[key]
        merged["kind"] = merged["kind"] or inner["kind"]
    for key in ("spec", "bench", "corner", "cell"):
        merged[key] += data.get(key, [])
    return merged


def read_report(run):
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path) as handle:
        try:
            report = json.load(handle)
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}")
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    return report


def read_values(run):
    """{row: [(value, where, netlist)]} from the run's spec/values.csv."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    values = {}
    with open(path, newline="") as handle:
        lines = csv.reader(handle)
        if next(lines, None) != VALUES_HEADER:
            raise DatasheetError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(lines, 2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, got {len(fields)}")
            row, where, text, _, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: not a number: {text}")
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: not finite: {text}")
            values.setdefault(row, []).append((value, where, netlist))
    return values


def read_pending(path):
    """{key: reason} of a pending file; a key without a reason is an error."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    reasons = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            fields = line.split(None, 1)
            if len(fields) < 2:
                raise DatasheetError(f"{path}:{number}: a key with no reason: {line.strip()}")
            reasons[fields[0]] = fields[1].strip()
    return reasons


def pending_reason(reasons, name, row):
    for key, reason in reasons.items():
        parts = key.split(":")
        if len(parts) == 3 and fnmatch.fnmatchcase(name, parts[0]) and parts[1] == "spec" \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def margin(row, value):
    """Distance of a value inside the row's limits, negative outside."""
    bounds = []
    if row.get("min") is not None:
        bounds.append(value - row["min"])
    if row.get("max") is not None:
        bounds.append(row["max"] - value)
    return min(bounds, default=0.0)


def worst(row, values):
    """The (value, where) pair with the least margin, the first one on a tie."""
    if not values:
        raise DatasheetError(f"{row['name']}: no value to pick a worst from")
    return min(values, key=lambda pair: margin(row, pair[0]))


def spread(numbers, statistic):
    """A row's statistic over its samples, as signoff states it."""
    if statistic not in STATISTICS:
        raise DatasheetError(f"statistic {statistic} is not known")
    if len(numbers) < 2:
        raise DatasheetError(f"{len(numbers)} sample for a statistic")
    return STATISTICS[statistic](statistics.fmean(numbers), statistics.stdev(numbers))


def printed_figures(folder, quantity):
    """The numbers a run printed as 'quantity = number', empty where the run stopped with an error."""
    logs = [os.path.join(folder, name) for name in ("run.log", "post.log")]
    if not os.path.isfile(logs[0]):
        raise DatasheetError(f"{logs[0]}: missing")
    text = ""
    for log in logs:
        if os.path.isfile(log):
            with open(log, errors="replace") as handle:
                text += handle.read()
    found = [value.strip() for value in re.findall(rf"(?im)^{re.escape(quantity)} = (.*)$", text)]
    numbers = []
    for value in found:
        if not value:
            continue
        try:
            numbers.append(float(value))
        except ValueError:
            raise DatasheetError(f"{folder}: {quantity} = {value} is not a number")
    if not numbers and not re.search(r"(?m)^Error", text):
        raise DatasheetError(f"{folder}: no line '{quantity} = number' and no error")
    return numbers


def folder_label(corner, name):
    """Where a run folder ran, in the words of values.csv (ss_cold_sample_3 is 'ss_cold sample 3')."""
    rest = name[len(corner):].lstrip("_")
    rest = re.sub(r"sample_(\d+)", r"sample \1", rest)
    rest = re.sub(r"([a-z]+)_(-?[0-9.]+)", r"\1=\2", rest).replace("_", " ")
    return f"{corner} {rest}".strip()


def run_folders(run, row, corners):
    """(corner, sample, folder, where) of every run of the row's bench at the row's corners."""
    bench = row["figure"].rpartition(".")[0]
    path = os.path.join(run, "spec", bench)
    if not os.path.isdir(path):
        return []
    wanted = row.get("corners") or ([TYPICAL] if row.get("samples") else corners)
    found = []
    for name in os.listdir(path):
        match = re.fullmatch(r"(.+?)(?:_sample_(\d+))?", name)
        base, sample = match.group(1), match.group(2)
        if bool(sample) != bool(row.get("samples")):
            continue
        owners = [corner for corner in wanted if base == corner or base.startswith(corner + "_")]
        if owners:
            corner = max(owners, key=len)
            found.append((corner, int(sample) if sample else 0, os.path.join(path, name), folder_label(corner, name)))
    return sorted(found, key=lambda entry: (wanted.index(entry[0]), entry[3].split(" sample")[0], entry[1]))


def figures_from_runs(run, row, corners):
    """(values, gaps) of a row read from its run folders, for rows that values.csv leaves out."""
    quantity = row["figure"].rpartition(".")[2].lower()
    statistic = row.get("statistic", "worst")
    values, gaps, groups = [], [], {}
    for corner, sample, folder, where in run_folders(run, row, corners):
        numbers = printed_figures(folder, quantity)
        if not numbers:
            gaps.append(where)
        elif statistic == "worst":
            values += [(number, where) for number in dict.fromkeys(numbers)]
        else:
            groups.setdefault(where.split(" sample")[0], []).append(numbers[0])
    for where, numbers in groups.items():
        count = len([gap for gap in gaps if gap.startswith(where + " sample")]) + len(numbers)
        label = f"{where}, {statistic} of {len(numbers)}" + (f" of {count}" if count != len(numbers) else "") + " samples"
        values += [(number, label) for number in spread(numbers, statistic)]
    return values, gaps


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def netlist_word(row, netlists, config):
    """schematic, extracted, or what a command bench runs, from the netlist column of values.csv."""
    bench = row["figure"].rpartition(".")[0]
    drawn = {cell["name"] for cell in config["cell"] if cell.get("layout")}
    word = None
    if "layout" in netlists or ("configured" in netlists and row.get("cell")):
        word = "extracted"
    elif "schematic" in netlists:
        word = "schematic"
    elif not netlists and row.get("cell"):
        word = "extracted" if row["cell"] in drawn else "schematic"
    command = COMMAND_NETLISTS.get(bench)
    if word and command:
        word = f"{command} and {word}"
    elif not word:
        word = command or "command"
    if "estimate" in row.get("about", "").lower():
        word += ", estimate"
    return word


def report_status(report, row):
    """(word, text) of a row in a run's report: met, missed, no value, not built or not run."""
    spec = report["checks"].get("spec", {})
    name = row["name"]
    if row.get("stretch"):
        for note in spec.get("notes", []):
            match = re.match(rf"stretch row {re.escape(name)}, ([^:]+): (.*)", note)
            if match:
                word, text = match.group(1), match.group(2)
                break
        else:
            return "not run", ""
    else:
        item = next((item for item in spec.get("items", []) if item["name"] == name), None)
        if item is None:
            return "not run", ""
        word = {"pass": "met", "fail": "missed"}.get(item["status"], "no value")
        text = item.get("text", "")
    if NO_BENCH in text:
        return "not built", text
    if word.startswith("met"):
        return "met", text
    if word.startswith("missed"):
        return "missed", text
    return "no value", text


def number_text(value):
    text = f"{value:.3g}"
    return text.replace("e-0", "e-").replace("e+0", "e")


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number_text(low)} to {number_text(high)} {unit}"
    elif high is not None:
        text = f"at most {number_text(high)} {unit}"
    elif low is not None:
        text = f"at least {number_text(low)} {unit}"
    else:
        text = "none"
    statistic = row.get("statistic", "worst")
    if row.get("samples"):
        text += f", {'every one' if statistic == 'worst' else statistic.replace('3sigma', 'mean ± 3 sigma')}" \
                f" of {row['samples']} samples"
    return text.strip()


def figure_columns(row, values, gaps):
    """Typical and worst-corner texts of a row."""
    unit = row.get("unit", "")
    if not values:
        return "", "; ".join(f"no value at {gap}" for gap in gaps)
    typical = [pair for pair in values if corner_of(pair[1]) == TYPICAL]
    corners = {corner_of(where) for _, where in values + [(0, gap) for gap in gaps]}
    if not typical:
        typical_text = f"not run at {TYPICAL}"
    elif row.get("statistic", "worst") == "3sigma":
        numbers = sorted(value for value, _ in typical)
        typical_text = f"{number_text(numbers[0])} to {number_text(numbers[-1])} {unit}"
    else:
        value, where = worst(row, typical)
        conditions = re.findall(r"\w+=\S+", where)
        typical_text = f"{number_text(value)} {unit}" + (" at " + ", ".join(conditions) if conditions else "")
    if corners == {TYPICAL} and not gaps:
        worst_text = f"{TYPICAL} only"
    else:
        value, where = worst(row, values)
        worst_text = f"{number_text(value)} {unit}, {where}"
    if gaps:
        worst_text += "; no value at " + ", ".join(gaps)
    return typical_text.strip(), worst_text


def table_rows(run, root, reasons):
    """One dict a [[spec]] row of a run, with every column of the table."""
    report = read_report(run)
    name = report["name"]
    config = read_config(os.path.join("signoff", f"{name}.toml"), root)
    values_by_row = read_values(run)
    corners = [corner["name"] for corner in config["corner"]]
    print(f"datasheet_table: {run}: configuration signoff/{name}.toml, {len(config['spec'])} rows, "
          f"verdict {report['verdict']}")
    rows = []
    for row in config["spec"]:
        word, _ = report_status(report, row)
        gaps = []
        if row["name"] in values_by_row:
            found = values_by_row[row["name"]]
            values = [(value, where) for value, where, _ in found]
            netlists = {netlist for _, _, netlist in found}
        elif word in ("not built", "not run"):
            values, netlists = [], set()
        else:
            values, gaps = figures_from_runs(run, row, corners)
            netlists = set()
            print(f"datasheet_table: {row['name']}: not in values.csv, read from the run folders "
                  f"({len(values)} values, {len(gaps)} runs with none)")
        typical, worst_corner = figure_columns(row, values, gaps)
        reason = pending_reason(reasons, name, row["name"])
        # Sign-off refuses a pending row for a stretch row, so one stands under its own name.
        if reason is None and row.get("stretch"):
            reason = reasons.get(row["name"])
        status = word + (" (stretch)" if row.get("stretch") else "") + (", pending" if reason else "")
        rows.append({
            "name": row["name"],
            "stretch": bool(row.get("stretch")),
            "about": row.get("about", ""),
            "limit": limit_text(row),
            "typical": typical,
            "worst": worst_corner,
            "bench": row["figure"].rpartition(".")[0],
            "netlist": netlist_word(row, netlists, config),
            "status": status,
        })
        print(f"datasheet_table: {row['name']}: {status}; {typical or '-'}; {worst_corner or '-'}")
    checks = []
    for check in ("drc", "lvs"):
        for item in report["checks"].get(check, {}).get("items", []):
            checks.append({"cell": item["name"], "check": check.upper(), "text": item.get("text", ""),
                           "status": "met" if item["status"] == "pass" else item["status"]})
    return report, rows, checks


def escape(text):
    return re.sub(r"([*`|\\])", r"\\\1", text)


def list_table(header, widths, lines):
    out = ["", ".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return out


def render(runs):
    sources = ", ".join(run for run, _, _, _ in runs)
    out = [f".. Generated by scripts/datasheet_table.py from {sources} and signoff/pending; do not edit, "
           "run make datasheet.", ""]
    words = [f"signoff/{report['name']}.toml (verdict {report['verdict']})" for _, report, _, _ in runs]
    out.append("Figures are from the sign-off runs of " + " and ".join(words) + ".")
    lines = []
    for _, _, rows, _ in runs:
        for row in rows:
            lines.append([f"``{row['name']}``" + (" (stretch)" if row["stretch"] else ""), escape(row["about"]), escape(row["limit"]), escape(row["typical"]),
                          escape(row["worst"]), row["bench"], row["netlist"], row["status"]])
    out += list_table(["Row", "Description", "Limit", "Typical (tt)", "Worst corner", "Bench", "Netlist", "Status"],
                      [12, 22, 10, 10, 16, 7, 8, 8], lines)
    checks = [[check["cell"], check["check"], escape(check["text"]), check["status"]]
              for _, _, _, found in runs for check in found]
    if checks:
        out += ["", "Layout checks of the drawn cells:"]
        out += list_table(["Cell", "Check", "Result", "Status"], [10, 10, 40, 10], checks)
    return "\n".join(out) + "\n"


README_BEGIN = "<!-- results table: written by scripts/datasheet_table.py from the last sign-off runs; run make datasheet -->"
README_END = "<!-- end of results table -->"


def render_markdown(runs):
    """The README's results table: one line a row, the same columns as the datasheet but the description."""
    out = ["| Row | Limit | Typical (tt) | Worst corner | Netlist | Status |", "|---|---|---|---|---|---|"]
    for _, _, rows, _ in runs:
        for row in rows:
            name = f"`{row['name']}`" + (" (stretch)" if row["stretch"] else "")
            cells = [name, row["limit"], row["typical"] or "-", row["worst"] or "-", row["netlist"], row["status"]]
            out.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    return out


def replace_block(text, lines):
    """Put lines between the README's two markers, which must each stand once, in order."""
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise DatasheetError("the README must hold each results-table marker once")
    if text.index(README_END) < text.index(README_BEGIN):
        raise DatasheetError("the README's results-table markers are in the wrong order")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    if "\n" + README_END not in rest:
        raise DatasheetError("the README's end marker must start a line")
    return head + README_BEGIN + "\n" + "\n".join(lines) + "\n" + README_END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's electrical table from sign-off runs.")
    parser.add_argument("runs", nargs="*", default=["build/signoff/pitra", "build/signoff/core"])
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--output", default="doc/datasheet_table.rst")
    parser.add_argument("--root", default=".")
    parser.add_argument("--readme", help="also write the results table between the markers of this README")
    arguments = parser.parse_args(argv)
    try:
        reasons = read_pending(arguments.pending)
        runs = [(run, *table_rows(run, arguments.root, reasons)) for run in arguments.runs]
        if arguments.readme:
            if not os.path.isfile(arguments.readme):
                raise DatasheetError(f"{arguments.readme}: missing")
            with open(arguments.readme) as handle:
                readme = replace_block(handle.read(), render_markdown(runs))
    except DatasheetError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(render(runs))
    print(f"datasheet_table: wrote {arguments.output}")
    if arguments.readme:
        with open(arguments.readme, "w") as handle:
            handle.write(readme)
        print(f"datasheet_table: wrote the results table of {arguments.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
