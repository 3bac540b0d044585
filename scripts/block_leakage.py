#!/usr/bin/env python3
"""Idle current of the column and the sense amplifier at 105 C, every corner and both supplies, as one table."""

import argparse
import concurrent.futures
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from plumwell.figures import FigureError, read, revision as revision_of, rewritten_deck  # noqa: E402

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.62, 1.98)
TEMP = 105
COLUMNS = 16

DECKS = {
    "column": ("benches/blocks/column_leakage.sp", ("idle_current_dq_low_na", "idle_current_dq_high_na")),
    "sense": ("benches/blocks/sense_leakage.sp", ("idle_current_q_high_na", "idle_current_q_low_na")),
}


def deck_at(deck, corner, vdd):
    """The block deck with the corner's models, the supply and 105 C, and its includes made absolute."""
    return rewritten_deck(deck, [
        (r"^(\.lib\s+\S*sky130\.lib\.spice\s+)\w+\s*$", lambda match: f"{match.group(1)}{corner}"),
        (r"^\.temp\s+\S+\s*$", lambda match: f".temp {TEMP}"),
        (r"^\.param\s+vdd=\S+\s*$", lambda match: f".param vdd={vdd}"),
    ])


def run(block, corner, vdd, out):
    deck, names = DECKS[block]
    folder = out / f"{corner}_{vdd:g}" / block
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_at(ROOT / deck, corner, vdd))
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / "run.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FigureError(f"ngspice exited with {result.returncode}, see {log}")
    return read(log.read_text(errors="replace"), names)


def table(figures, failures, revision):
    lines = ["# Idle current of the columns and sense amplifiers", "",
             f"Mean supply current over the last 100 ns of 400 ns, schematic, {TEMP} C, commit {revision}, "
             f"`make block-leakage`. The total is {COLUMNS} columns and {COLUMNS} sense amplifiers, each at its "
             f"worse data.", "",
             "| Corner | VDD | Column, DQ low (nA) | Column, DQ high (nA) | Sense, Q high (nA) | Sense, Q low (nA) "
             "| Total (nA) |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for vdd in SUPPLIES:
            column = figures.get(("column", corner, vdd))
            sense = figures.get(("sense", corner, vdd))
            cells = []
            for found, names in ((column, DECKS["column"][1]), (sense, DECKS["sense"][1])):
                cells += [f"{found[name]:.4f}" if found else "no figure" for name in names]
            total = f"{COLUMNS * (max(column.values()) + max(sense.values())):.3f}" if column and sense \
                else "no figure"
            lines.append(f"| {corner} | {vdd:g} V | " + " | ".join(cells) + f" | {total} |")
    if failures:
        lines += ["", "Runs that gave no figure:", ""]
        lines += [f"- {name}: {reason}" for name, reason in sorted(failures.items())]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/block_leakage")
    parser.add_argument("--table", type=Path, default=ROOT / "build/block_leakage.md")
    parser.add_argument("--runs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    revision = revision_of(ROOT)

    figures, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.runs) as pool:
        jobs = {pool.submit(run, block, corner, vdd, args.out): (block, corner, vdd)
                for block in DECKS for corner in CORNERS for vdd in SUPPLIES}
        for job in concurrent.futures.as_completed(jobs):
            block, corner, vdd = jobs[job]
            try:
                figures[(block, corner, vdd)] = job.result()
            except (FigureError, ValueError, OSError) as error:
                failures[f"{block} at {corner}, {vdd:g} V"] = str(error)

    text = table(figures, failures, revision)
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(text)
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
