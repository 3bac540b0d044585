#!/usr/bin/env python3
"""Type the datasheet's table of rows out of a sign-off run's values.csv files.

usage: datasheet_rows.py RUN_LABEL DATASHEET CONFIG:VALUES_CSV [CONFIG:VALUES_CSV ...]

The table replaces the lines between the two markers in DATASHEET.
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- rows: begin, typed out by scripts/datasheet_rows.py; do not edit -->"
END = "<!-- rows: end -->"
BENCH_VIEWS = {"model": "model and extracted row", "sequencer": "gate level", "sequencer_reset": "gate level",
               "sequencer_flow": "routed flow"}
WHOLE_MACRO = ("plumwell_macro.sp", "plumwell_macro_idle.sp", "plumwell_array.sp")


def bench_views(config):
    """The view each bench simulates: the macro benches hold the extracted row leaf."""
    views = {}
    for bench in tomllib.loads(Path(config).read_text()).get("bench", []):
        name = bench["name"]
        deck = bench.get("deck", "")
        text = Path(deck).read_text() if deck else ""
        if name in BENCH_VIEWS:
            views[name] = BENCH_VIEWS[name]
        elif any(netlist in text for netlist in WHOLE_MACRO) or name == "row_wake":
            views[name] = "extracted row"
        else:
            views[name] = "schematic"
    return views


def specs(config):
    """Every [[spec]] of a configuration and of the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    rows = {}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        if name.endswith(".toml"):
            rows.update(specs(name))
    for spec in data.get("spec", []):
        rows[spec["name"]] = dict(spec, source="specification" if config.endswith(".limits.toml") else "own")
    return rows


def limit(spec):
    unit = spec.get("unit", "")
    if "max" in spec:
        return f"at most {spec['max']:g} {unit}".strip()
    return f"at least {spec['min']:g} {unit}".strip()


def met(spec, value):
    if "max" in spec and value > spec["max"]:
        return False
    if "min" in spec and value < spec["min"]:
        return False
    return True


def pending_rows():
    names = set()
    for line in Path("signoff/pending").read_text().splitlines():
        if line and not line.startswith("#"):
            key = line.split()[0]
            names.add(key.rsplit(":", 1)[-1])
    return names


def table(label, sources):
    open_rows = pending_rows()
    lines = [BEGIN, "", f"Figures from {label}.", "",
             "| Row | From | Limit | Figure by corner | View | Status |", "|---|---|---|---|---|---|"]
    for config, values in sources:
        limits = specs(config)
        views = bench_views(config)
        found = {}
        with open(values, newline="") as handle:
            for record in csv.DictReader(handle):
                if record["row"] != "row":
                    found.setdefault(record["row"], []).append(record)
        for name, records in found.items():
            spec = limits[name]
            cells = []
            misses = 0
            places = {}
            for record in records:
                where = re.sub(r" sample \d+$", "", record["where"])
                places.setdefault(where, []).append(float(record["value"]))
            # samples and the two ends of a spread share a place; the one the limit judges is kept
            for where, values in places.items():
                value = max(values) if "max" in spec else min(values)
                misses += not met(spec, value)
                spread = re.match(r"(.+?), 3sigma of (\d+) samples$", where)
                if spread:
                    side = "plus" if "max" in spec else "less"
                    where = f"{spread[1]}, mean {side} 3 sigma of {spread[2]}"
                elif len(values) > 1:
                    where = f"{where}, worst of {len(values)}"
                cells.append(f"{where}: {value:.4g}")
            records = list(places)
            view = views[spec["figure"].split(".")[0]]
            if not misses:
                status = "met"
            elif spec.get("stretch"):
                status = f"stretch goal, missed at {misses} of {len(records)}, gates nothing"
            elif name in open_rows:
                status = f"missed at {misses} of {len(records)}, open"
            else:
                status = f"missed at {misses} of {len(records)}"
            lines.append(f"| {name} | {spec['source']} | {limit(spec)} | {'; '.join(cells)} | {view} | {status} |")
    lines += ["", END]
    return "\n".join(lines)


def main():
    label, datasheet, *pairs = sys.argv[1:]
    sources = [pair.split(":", 1) for pair in pairs]
    text = Path(datasheet).read_text()
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    Path(datasheet).write_text(head + table(label, sources) + tail)


if __name__ == "__main__":
    main()
