"""Input-referred offset of one sense amplifier from its decisions on a slow differential ramp."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import timing
from .waves import WaveError, load, value_at, vector

# decisions needed on each side of the trip point before the ramp counts as having crossed it
LEAST_PER_SIDE = 3
# Q is read this long before the next decision starts, after the output latch has settled
READ_BEFORE = 0.1e-9


def decisions(waves):
    """(input in V, decision 0 or 1) for every rising SAE edge; the input is BL - BLB as SAE starts to rise."""
    time = waves["time"]
    vdd = float(np.median(vector(waves, "vdd")))
    enable, output = vector(waves, "sae"), vector(waves, "q")
    starts = timing.crossings(time, enable, 0.1 * vdd, "rise")
    if len(starts) < 2 * LEAST_PER_SIDE:
        raise WaveError(f"{len(starts)} decisions, too few to place a trip point")
    split = vector(waves, "bl") - vector(waves, "blb")
    found = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else time[-1] + READ_BEFORE
        found.append((value_at(time, split, start), int(value_at(time, output, stop - READ_BEFORE) > vdd / 2)))
    return found


def trip_points(found):
    """The split above which every decision was 1, and the split below which every decision was 0.

    Each lies halfway between the two neighbouring inputs that decided differently, so a ramp in 2 mV steps
    places it within 1 mV. Decisions taken on the way up and on the way down are pooled, so hysteresis and
    any decision that went the wrong way widen the window between the two.
    """
    ones = np.array(sorted(split for split, decision in found if decision))
    zeros = np.array(sorted(split for split, decision in found if not decision))
    if len(ones) < LEAST_PER_SIDE or len(zeros) < LEAST_PER_SIDE:
        raise WaveError(f"{len(zeros)} decisions for 0 and {len(ones)} for 1, so the ramp did not cross the offset")
    if ones[-1] <= zeros[-1] or zeros[0] >= ones[0]:
        raise WaveError("the largest input did not decide 1 or the smallest did not decide 0 (inputs swapped?)")
    highest_zero = zeros[-1]
    high = (highest_zero + ones[ones > highest_zero][0]) / 2
    lowest_one = ones[0]
    low = (lowest_one + zeros[zeros < lowest_one][-1]) / 2
    return high, low


def offset_figures(waves):
    high, low = trip_points(decisions(waves))
    return {"offset_high_mv": 1e3 * high, "offset_low_mv": 1e3 * low, "offset_mv": 1e3 * (high + low) / 2,
            "offset_window_mv": 1e3 * (high - low)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run folder holding sense_offset.txt")
    args = parser.parse_args(argv)
    try:
        figures = offset_figures(load(Path(args.folder, "sense_offset.txt")))
    except (WaveError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
