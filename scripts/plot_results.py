#!/usr/bin/env python3
"""Draws the datasheet's curves from the tables that a bench run left in its folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from plumwell import snm, stimulus, waves  # noqa: E402


def access(folder, output, title):
    table = waves.load(Path(folder, "access.txt"))
    clocking = stimulus.CLOCKINGS["access"]
    index, row, _ = stimulus.expected_reads(stimulus.SEQUENCES["access"])[1]
    start = clocking.edge(index) - 0.5e-9
    inside = (table["time"] >= start) & (table["time"] <= start + 6e-9)
    time = (table["time"][inside] - clocking.edge(index)) * 1e9
    figure, (logic, wells) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for name, label in (("clk", "CLK"), (f"rs{row}", "RS"), (f"wl{row}", "WL"), ("sae", "SAE"), ("q0", "Q0")):
        logic.plot(time, table[name][inside], label=label)
    logic.set_ylabel("V")
    logic.legend(loc="upper left", ncol=5, fontsize=8)
    for name, label in ((f"pwa{row}", "PWA"), (f"pwd{row}", "PWD"), ("vfbb", "VFBB")):
        wells.plot(time, table[name][inside], label=label)
    wells.axhline(-0.03, color="grey", linewidth=0.5)
    wells.set_ylabel("V")
    wells.set_xlabel("time from CLK edge (ns)")
    wells.legend(loc="upper left", ncol=3, fontsize=8)
    logic.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def butterfly(folder, output, title):
    q_forced, qb_response, q_response, qb_forced = snm.read_curves(Path(folder, "butterfly.txt"))
    figure, axis = plt.subplots(figsize=(4.0, 4.0))
    axis.plot(q_forced, qb_response, label="QB against forced Q")
    axis.plot(q_response, qb_forced, label="Q against forced QB")
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_aspect("equal")
    axis.legend(fontsize=7)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("access", "butterfly"))
    parser.add_argument("folder", help="the run folder that holds the bench's table")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    {"access": access, "butterfly": butterfly}[args.kind](args.folder, args.output, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
