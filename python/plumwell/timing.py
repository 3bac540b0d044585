"""Crossings, step times and the order of the wells against the word line."""

import dataclasses

import numpy as np

from .waves import WaveError, value_at


class NoCrossing(WaveError):
    """The waveform never crossed the level in the window asked for."""


def crossings(time, values, level, edge):
    """Every instant at which the waveform passes the level on a 'rise' or 'fall', interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is 'rise' or 'fall', not {edge!r}")
    above = values > level
    if edge == "rise":
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = values[where], values[where + 1]
    share = (level - start) / (stop - start)
    return time[where] + share * (time[where + 1] - time[where])


def crossing(time, values, level, edge, after=None, before=None):
    """The first crossing inside (after, before)."""
    found = crossings(time, values, level, edge)
    if after is not None:
        found = found[found > after]
    if before is not None:
        found = found[found < before]
    if not len(found):
        window = f" between {after} and {before} s" if after is not None or before is not None else ""
        raise NoCrossing(f"no {edge} through {level:.4g} V{window}")
    return float(found[0])


def delay(time, start, start_level, start_edge, end, end_level, end_edge, after=None, before=None):
    """From the start waveform's first crossing in the window to the end waveform's next one."""
    begin = crossing(time, start, start_level, start_edge, after, before)
    return crossing(time, end, end_level, end_edge, begin, before) - begin


@dataclasses.dataclass
class WellState:
    """The wells of one row when its word line reaches 10% on the way up."""

    row: int
    time: float
    access_well: float
    driver_well: float
    in_order: bool


def wells_at_word_line(time, word_line, access_well, driver_well, vdd, forward_rail, row=0,
                       driver_tolerance=0.03, access_margin=0.15):
    """Each rising word-line edge of a row, with PWD within 30 mV of VSS and PWA above VFBB - 0.15 V required."""
    states = []
    for when in crossings(time, word_line, 0.1 * vdd, "rise"):
        driver = value_at(time, driver_well, when)
        access = value_at(time, access_well, when)
        rail = value_at(time, forward_rail, when)
        states.append(WellState(row, float(when), access, driver,
                                abs(driver) <= driver_tolerance and access >= rail - access_margin))
    return states


def worst(values, key=max):
    """The worst of several figures, by max or min; an empty list is an error, not a zero."""
    values = list(values)
    if not values:
        raise WaveError("no figure to pick a worst from")
    return key(values)
