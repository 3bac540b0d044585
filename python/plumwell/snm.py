"""Butterfly static noise margin of a 6T cell, from its two forced-node sweeps.

The input file holds one optional header line, then five numbers per row:
the sweep value, Q and QB while Q is forced, then Q and QB while QB is forced.
Both sweeps run upward with the same number of points (the sign-off decks'
wrdata output). Voltages are in volts, and the margin is returned in volts.
"""

import sys
from dataclasses import dataclass

import numpy as np


class ButterflyError(ValueError):
    """The curves cannot give a margin."""


@dataclass
class Butterfly:
    """Margin and the largest square of each lobe, in the curves' unit.

    The positive lobe is the one where the Q-swept curve lies beyond the
    QB-swept curve along the diagonal.
    """
    margin: float
    lobe_positive: float
    lobe_negative: float


def _extend(x, y, horizontal, reach):
    # Each curve is continued past its ends (the forced-Q curve sideways, the
    # forced-QB curve up and down), so both span every diagonal and every
    # stable point is a crossing even when it sits at the end of a sweep.
    if horizontal:
        x = np.concatenate(([x[0] - reach], x, [x[-1] + reach]))
        y = np.concatenate(([y[0]], y, [y[-1]]))
    else:
        x = np.concatenate(([x[0]], x, [x[-1]]))
        y = np.concatenate(([y[0] - reach], y, [y[-1] + reach]))
    return x, y


def butterfly(q_forced, qb_response, q_response, qb_forced):
    """Largest squares in both lobes of the butterfly.

    q_forced, qb_response: curve with Q swept (QB as a function of Q).
    q_response, qb_forced: curve with QB swept (Q as a function of QB).
    """
    curves = [np.asarray(c, dtype=float) for c in (q_forced, qb_response, q_response, qb_forced)]
    for curve in curves:
        if curve.ndim != 1 or len(curve) < 3:
            raise ButterflyError("each curve needs at least three points")
        if not np.all(np.isfinite(curve)):
            raise ButterflyError("a curve holds a value that is not a finite number")
    q_forced, qb_response, q_response, qb_forced = curves
    if len(q_forced) != len(qb_response) or len(q_response) != len(qb_forced):
        raise ButterflyError("the two halves of a curve differ in length")
    if np.any(np.diff(q_forced) <= 0) or np.any(np.diff(qb_forced) <= 0):
        raise ButterflyError("a forced node does not rise monotonically through its sweep")

    span = max(np.ptp(np.concatenate(curves)), 1e-3)
    reach = 10 * span
    ax, ay = _extend(q_forced, qb_response, True, reach)
    bx, by = _extend(q_response, qb_forced, False, reach)

    # 45-degree rotation: u along the anti-diagonal, w along the diagonal
    au, aw = ax - ay, ax + ay
    bu, bw = (bx - by)[::-1], (bx + by)[::-1]
    if np.any(np.diff(au) <= 0) or np.any(np.diff(bu) <= 0):
        raise ButterflyError("a curve folds back across the 45-degree diagonal, so it is not an inverter")

    # Between breakpoints both curves are straight in (u, w), so their gap is
    # piecewise linear and its extremes lie on the union of breakpoints.
    u = np.union1d(au, bu)
    u = u[(u >= max(au[0], bu[0])) & (u <= min(au[-1], bu[-1]))]
    gap = np.interp(u, au, aw) - np.interp(u, bu, bw)

    # lobes between crossings
    # A square's diagonal runs along w, so its side is half the gap.
    sign = np.sign(gap)
    nonzero = np.flatnonzero(sign)
    changes = np.flatnonzero(np.diff(sign[nonzero]) != 0)
    if len(changes) < 2:
        raise ButterflyError("the curves cross only once, so the cell is not bistable")
    lobes = {1.0: 0.0, -1.0: 0.0}
    for first, last in zip(changes[:-1], changes[1:]):
        start, stop = nonzero[first + 1], nonzero[last]
        side = sign[start]
        lobes[side] = max(lobes[side], float(np.max(np.abs(gap[start:stop + 1]))) / 2)
    if lobes[1.0] <= 0 or lobes[-1.0] <= 0:
        raise ButterflyError("only one lobe is enclosed, so the cell is not bistable")
    return Butterfly(min(lobes.values()), lobes[1.0], lobes[-1.0])


def static_noise_margin(q_forced, qb_response, q_response, qb_forced):
    """Smaller of the two lobes' largest squares, in the curves' unit."""
    return butterfly(q_forced, qb_response, q_response, qb_forced).margin


# butterfly file
def read_curves(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ButterflyError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise ButterflyError(f"{path} is empty")

    rows = []
    for number, fields in enumerate(lines):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # only the first line may be a header of names
            if number == 0:
                continue
            raise ButterflyError(f"{path}: line {number + 1} is not a row of numbers") from None
        if len(values) != 5:
            raise ButterflyError(f"{path}: line {number + 1} has {len(values)} columns, not 5")
        rows.append(values)
    if len(rows) < 3:
        raise ButterflyError(f"{path} holds {len(rows)} rows of numbers, fewer than three")

    table = np.array(rows)
    return table[:, 1], table[:, 2], table[:, 3], table[:, 4]


def snm_from_file(path):
    return static_noise_margin(*read_curves(path))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m plumwell.snm BUTTERFLY_FILE", file=sys.stderr)
        return 2
    try:
        margin = snm_from_file(argv[0])
    except ButterflyError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {margin * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
