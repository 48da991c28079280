# ==============================================================================
# rows.py                     Datasheet rows table from a sign-off run
# ==============================================================================

import argparse
import csv
import json
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "ludlaneclock.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
BEGIN = ".. rows begin"
END = ".. rows end"

# source of each bench's figures, and rows of the loop bench by run
SOURCE = {
    "ring":    "extracted vco, ring bench",
    "phases":  "extracted vco, phases bench",
    "divider": "extracted vco and schematic divider, divider bench",
    "bias":    "schematic, bias bench",
    "pfd":     "schematic, pfd bench",
    "pump":    "schematic, pump bench",
    "preset":  "schematic filter and extracted vco, preset bench",
    "model":   "model, model bench",
    "logic":   "model and Icarus, logic bench",
    "bringup": "model through Verilator, bringup bench",
    "flow":    "routed logic, flow bench",
}
LOOP_SOURCE = {
    "transistor_cycles": "transistors with extracted vco, loop bench cycles",
    "spur":              "transistors with extracted vco, loop bench cycles",
    "spur_stretch":      "transistors with extracted vco, loop bench cycles",
    "power":             "transistors with extracted vco, loop bench cycles",
    "model_agreement":   "model against settling run, loop bench",
}
ROW_SOURCE = {"jitter": "model estimate, model bench",
              "jitter_stretch": "model estimate, model bench"}
STRETCH = re.compile(r"stretch row (\w+), (met|missed)")


class RowsError(ValueError):
    pass


def read_rows(config=CONFIG):
    """Rows of the configuration and its included limits, in the order written."""
    text = tomllib.loads(pathlib.Path(config).read_text())
    rows = []
    if "include" in text:
        rows += read_rows(ROOT / text["include"])
    return rows + text.get("spec", [])


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise RowsError(f"row {row['name']} has no limit")


def source_of(row):
    name, bench = row["name"], row["figure"].split(".")[0]
    if name in ROW_SOURCE:
        return ROW_SOURCE[name]
    if bench == "loop":
        return LOOP_SOURCE.get(name, "settling run with extracted-vco fit, loop bench")
    if bench not in SOURCE:
        raise RowsError(f"no source for bench {bench}")
    return SOURCE[bench]


def read_values(path):
    values = {}
    with open(path, newline="") as source:
        for record in csv.DictReader(source):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise RowsError(f"{path}: unreadable record {record}") from None
            values.setdefault(record["row"], {})[record["where"]] = value
    return values


def read_status(path):
    """Status of each row, and of each stretch row, as the sign-off run gave it."""
    spec = json.loads(pathlib.Path(path).read_text())["checks"]["spec"]
    status = {}
    for item in spec["items"]:
        if item["status"] == "pass":
            status[item["name"]] = "met"
        elif "pending" in item:
            status[item["name"]] = "open, listed" if "not measured" not in item["text"] \
                and "no [[bench]]" not in item["text"] else "not measured, listed"
        else:
            status[item["name"]] = "failed"
    for note in spec.get("notes", []):
        for name, verdict in STRETCH.findall(note):
            status[name] = f"stretch, {verdict}"
    return status


def figure_cells(row, values, worst):
    """Per-corner figures; a mismatch row gives the run's worst sample and where it lies."""
    found = values.get(row["name"], {})
    samples = {where: value for where, value in found.items() if "sample" in where}
    if samples:
        where = [place for place, value in samples.items() if value == worst.get(row["name"])]
        if not where:
            raise RowsError(f"row {row['name']}: the run's worst is not one of its samples")
        return [f"{worst[row['name']]:g} ({where[0]}, worst of {len(samples)})", "", ""]
    return [f"{found[corner]:g}" if corner in found else "" for corner in CORNERS]


def table(run_dir, config=CONFIG):
    run_dir = pathlib.Path(run_dir)
    values = read_values(run_dir / "spec" / "values.csv")
    status = read_status(run_dir / "report.json")
    report = json.loads((run_dir / "report.json").read_text())
    worst = {name.split(".", 1)[1]: value for name, value in report["figures"].items()
             if name.startswith("spec.")}
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - tt", "     - ss_hot", "     - ff_cold",
             "     - Source", "     - Status"]
    for row in read_rows(config):
        name = row["name"]
        if name not in status:
            raise RowsError(f"the run has no status for row {name}")
        unit = f" ({row['unit']})" if row.get("unit") else ""
        cells = [f"{name}{unit}", limit_text(row)] + figure_cells(row, values, worst) \
            + [source_of(row), status[name]]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def rewrite(datasheet, block, run):
    text = pathlib.Path(datasheet).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise RowsError(f"{datasheet}: needs one '{BEGIN}' and one '{END}' line")
    head, rest = text.split(BEGIN + "\n", 1)
    _, tail = rest.split(END + "\n", 1)
    note = f"..\n   Written by doc/rows.py from the {run}; do not edit by hand.\n\n"
    pathlib.Path(datasheet).write_text(head + BEGIN + "\n" + note + block + "\n" + END + "\n" + tail)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_dir", help="build/signoff/ludlaneclock of a whole sign-off run")
    parser.add_argument("--run", required=True, help="the run, as named in the datasheet")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    args = parser.parse_args()
    rewrite(args.datasheet, table(args.run_dir), args.run)


if __name__ == "__main__":
    main()
