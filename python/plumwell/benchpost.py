"""Figures of the macro benches, from the waveform tables that their decks write into the run folder."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import devices, stimulus, timing
from .timing import NoCrossing
from .waves import WaveError, load, load_point, load_raw, value_at, vector

ROWS = 16
# the standby bias must be within this of the reverse rail after power-up
STANDBY_TOLERANCE = 0.03


def _relative(waves):
    """Voltages from VSS, where the bench's reference node is elsewhere (the macro benches place it at VRBB)."""
    if "vss" not in waves:
        return waves
    return {name: values if name == "time" or name.startswith("i(") else values - waves["vss"]
            for name, values in waves.items()}


def _require_span(waves, end):
    """A run that stopped before its sequence ended gives no figure."""
    if waves["time"][-1] < end - 1e-12:
        raise WaveError(f"the run ends at {waves['time'][-1]:.4g} s, before its sequence ({end:.4g} s)")


def _supply(waves, name="vdd"):
    return float(np.median(vector(waves, name)))


def _read_bits(waves, when, vdd):
    word = 0
    for bit in range(stimulus.BITS):
        word |= int(value_at(waves["time"], vector(waves, f"q{bit}"), when) > vdd / 2) << bit
    return word


def _sample_time(clocking, index, end):
    """Just before the next rising CLK edge, while Q holds the word read."""
    return min(clocking.edge(index + 1), end) - 0.1e-9


def _well_states(waves, vdd):
    states = []
    for row in range(ROWS):
        states += timing.wells_at_word_line(
            waves["time"], vector(waves, f"wl{row}"), vector(waves, f"pwa{row}"), vector(waves, f"pwd{row}"),
            vdd, vector(waves, "vfbb"), row)
    return states


def _word_line_errors(states, accesses, clocking):
    """Accesses whose addressed row did not raise its word line once, plus word lines raised with no access."""
    errors = 0
    for index, access in enumerate(accesses):
        start, stop = clocking.edge(index), clocking.edge(index + 1)
        rows = [state.row for state in states if start <= state.time < stop]
        errors += int(rows != [access.address])
    errors += sum(state.time < clocking.edge(0) or state.time >= clocking.edge(len(accesses)) for state in states)
    return errors


def _read_access(waves, clocking, index, previous, data, vdd):
    """CLK at the pin to the slowest Q bit that changes, at 50%."""
    time, clock = waves["time"], vector(waves, "clk")
    edge = timing.crossing(time, clock, vdd / 2, "rise", clocking.edge(index) - 0.5e-9)
    changed = [bit for bit in range(stimulus.BITS) if (previous ^ data) >> bit & 1]
    if not changed:
        raise WaveError(f"read {index} changes no Q bit, so it shows no access time")
    times = []
    for bit in changed:
        direction = "rise" if data >> bit & 1 else "fall"
        times.append(timing.crossing(time, vector(waves, f"q{bit}"), vdd / 2, direction, edge, clocking.edge(index + 1)) - edge)
    return max(times)


def rail_dips(waves, start, stop):
    """Largest move of each bias rail inside the macro over the window, from its idle level just before it."""
    time, dips = waves["time"], {}
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise WaveError(f"the window {start:.4g} to {stop:.4g} s holds fewer than two samples")
    for rail in ("vfbb", "vrbb"):
        values = vector(waves, rail)
        idle = value_at(time, values, start - 0.5e-9)
        dips[f"{rail}_dip_mv"] = 1e3 * float(np.max(np.abs(values[inside] - idle)))
    return dips


def function_figures(waves, name="function"):
    accesses, clocking = stimulus.SEQUENCES[name], stimulus.CLOCKINGS[name]
    _require_span(waves, stimulus.end_time(accesses, clocking))
    vdd, end = _supply(waves), waves["time"][-1]
    wrong = 0
    for index, _, data in stimulus.expected_reads(accesses):
        wrong += bin(_read_bits(waves, _sample_time(clocking, index, end), vdd) ^ data).count("1")
    states = _well_states(waves, vdd)
    out_of_order = sum(not state.in_order for state in states)
    word_lines = _word_line_errors(states, accesses, clocking)
    figures = {"wrong_bits": wrong, "wells_out_of_order": out_of_order, "word_line_errors": word_lines,
               "errors": wrong + out_of_order + word_lines}
    figures |= rail_dips(waves, clocking.edge(0), clocking.edge(len(accesses)))
    if states:
        figures["worst_pwd_at_wl10_mv"] = 1e3 * timing.worst((abs(state.driver_well) for state in states), max)
        figures["least_pwa_at_wl10_v"] = timing.worst((state.access_well for state in states), min)
    figures |= well_peaks(waves, accesses, clocking)
    return figures


def _measure(figures, unmeasured, name, compute):
    """One figure, or the reason it could not be taken; sign-off fails a row whose figure is missing."""
    try:
        figures[name] = compute()
    except NoCrossing as error:
        unmeasured[name] = str(error)


def access_figures(waves, unmeasured=None):
    """Read access, the steps of one read, and the wells and bitlines over every access.

    A crossing that never comes (a well that never settles under a fault, say) leaves its figure out and
    its reason in unmeasured, so that the wells' order is still counted. Without that dictionary it is an
    error.
    """
    own = unmeasured is None
    unmeasured = {} if own else unmeasured
    accesses, clocking = stimulus.SEQUENCES["access"], stimulus.CLOCKINGS["access"]
    _require_span(waves, stimulus.end_time(accesses, clocking))
    vdd, time = _supply(waves), waves["time"]
    reads = stimulus.expected_reads(accesses)
    figures = {}

    # read access over the reads that toggle Q
    _measure(figures, unmeasured, "read_ns", lambda: 1e9 * timing.worst(
        _read_access(waves, clocking, index, previous[2], data, vdd)
        for previous, (index, _, data) in zip(reads, reads[1:])))

    # step times of the first toggling read, from CLK at the pin
    index, row, _ = reads[1]
    edge = timing.crossing(time, vector(waves, "clk"), vdd / 2, "rise", clocking.edge(index) - 0.5e-9)
    stop = clocking.edge(index) + clocking.high
    steps = [("dec_en", "dec_en", vdd / 2, "rise"), ("rs", f"rs{row}", vdd / 2, "rise"),
             ("pwd_settled", f"pwd{row}", -0.03, "rise"),
             ("wl_en", "wl_en", vdd / 2, "rise"), ("wl_10", f"wl{row}", 0.1 * vdd, "rise"),
             ("wl_50", f"wl{row}", vdd / 2, "rise"), ("sae", "sae", vdd / 2, "rise")]
    for label, node, level, direction in steps:
        _measure(figures, unmeasured, f"step_{label}_ns", lambda node=node, level=level, direction=direction:
                 1e9 * (timing.crossing(time, vector(waves, node), level, direction, edge, stop) - edge))
    if "step_wl_10_ns" in figures:
        rail = value_at(time, vector(waves, "vfbb"), edge + 1e-9 * figures["step_wl_10_ns"])
        _measure(figures, unmeasured, "step_pwa_settled_ns", lambda: 1e9 * (
            timing.crossing(time, vector(waves, f"pwa{row}"), rail - 0.15, "rise", edge, stop) - edge))
    else:
        unmeasured["step_pwa_settled_ns"] = "the word line never reached 10%, which sets the access well's target"

    # wells at WL 10% and the bitline split at SAE, over every access
    states = _well_states(waves, vdd)
    if len(states) != len(accesses):
        raise WaveError(f"{len(states)} word-line pulses for {len(accesses)} accesses")
    figures["pwd_at_wl10_mv"] = 1e3 * timing.worst((abs(state.driver_well) for state in states), max)
    figures["pwa_at_wl10_v"] = timing.worst((state.access_well for state in states), min)
    figures["wells_out_of_order"] = sum(not state.in_order for state in states)
    figures |= well_peaks(waves, accesses, clocking)

    def smallest_split():
        splits = []
        for index, _, _ in reads:
            fire = timing.crossing(time, vector(waves, "sae"), vdd / 2, "rise", clocking.edge(index), clocking.edge(index + 1))
            for bit in range(stimulus.BITS):
                splits.append(abs(value_at(time, vector(waves, f"bl{bit}"), fire) - value_at(time, vector(waves, f"blb{bit}"), fire)))
        return 1e3 * timing.worst(splits, min)
    _measure(figures, unmeasured, "split_at_sae_mv", smallest_split)

    if own and unmeasured:
        raise WaveError("; ".join(f"{name}: {reason}" for name, reason in unmeasured.items()))
    return figures


def well_peaks(waves, accesses, clocking):
    """Highest level of each well over every access, for the addressed row and for the rows left idle."""
    time = waves["time"]
    peaks = {"pwa_peak_v": [], "pwd_peak_v": [], "idle_pwa_peak_v": [], "idle_pwd_peak_v": []}
    for index, access in enumerate(accesses):
        inside = (time >= clocking.edge(index)) & (time < clocking.edge(index + 1))
        if inside.sum() < 2:
            raise WaveError(f"access {index} holds fewer than two samples")
        for row in range(ROWS):
            prefix = "" if row == access.address else "idle_"
            for well in ("pwa", "pwd"):
                peaks[f"{prefix}{well}_peak_v"].append(float(np.max(vector(waves, f"{well}{row}")[inside])))
    figures = {name: timing.worst(values, max) for name, values in peaks.items()}
    figures["well_peak_v"] = max(figures.values())
    return figures


def write_figures(waves):
    """Word line at 50% to the rising storage node of each flipped cell at 90% of its final level."""
    accesses, clocking = stimulus.SEQUENCES["write"], stimulus.CLOCKINGS["write"]
    _require_span(waves, stimulus.end_time(accesses, clocking))
    vdd, time = _supply(waves), waves["time"]
    index, access = 1, stimulus.SEQUENCES["write"][1]
    before = accesses[0].data
    start, stop = clocking.edge(index), clocking.edge(index) + clocking.high
    rise = timing.crossing(time, vector(waves, f"wl{access.address}"), vdd / 2, "rise", start, stop)
    times = []
    for bit in range(stimulus.BITS):
        if not (before ^ access.data) >> bit & 1:
            continue
        node = f"q_{bit}" if access.data >> bit & 1 else f"qb_{bit}"
        values = vector(waves, node)
        final = value_at(time, values, stop)
        if final < vdd / 2:
            raise WaveError(f"{node} ends at {final:.3f} V, so bit {bit} was not written")
        times.append(timing.crossing(time, values, 0.9 * final, "rise", rise, stop) - rise)
    figures = {"time_ns": 1e9 * timing.worst(times, max)}
    read_index, _, data = stimulus.expected_reads(accesses)[-1]
    figures["read_back_wrong_bits"] = bin(_read_bits(waves, _sample_time(clocking, read_index, time[-1]), vdd) ^ data).count("1")
    return figures


def write_mismatch_figures(waves):
    """Word line at 50% to 90% of the rising storage node's final level, for each write of the one cell.

    The data written is DQ's level when the word line rises, and the cell must end each access holding it.
    A write that does not flip the cell gives no time, only the count of unwritten accesses.
    """
    time, vdd = waves["time"], _supply(waves)
    word_line, data = vector(waves, "wl0"), vector(waves, "dq")
    rises = timing.crossings(time, word_line, vdd / 2, "rise")
    if len(rises) < 2:
        raise WaveError(f"{len(rises)} word-line pulses, not the two writes of the bench")
    times, unwritten = [], 0
    for index, rise in enumerate(rises):
        stop = rises[index + 1] - 0.2e-9 if index + 1 < len(rises) else time[-1]
        node = "q" if value_at(time, data, rise) > vdd / 2 else "qb"
        values = vector(waves, node)
        final = value_at(time, values, stop)
        if final < vdd / 2:
            unwritten += 1
            continue
        times.append(timing.crossing(time, values, 0.9 * final, "rise", rise, stop) - rise)
    figures = {"unwritten": unwritten}
    if not unwritten:
        figures["time_ns"] = 1e9 * timing.worst(times, max)
    return figures


def _source_power(waves, source, start, stop):
    """Average power that the bench source V<source> delivers over the window.

    The source drives the node <source>_src, or <source> itself where it feeds a supply with no series
    resistor; the table's voltages are taken from VSS already. ngspice's branch current flows into the
    + node, hence the sign.
    """
    time = waves["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise WaveError(f"the window {start:.4g} to {stop:.4g} s holds fewer than two samples")
    node = f"{source}_src" if f"{source}_src" in waves else source
    volts = vector(waves, node)
    power = -volts * vector(waves, f"i(v{source})")
    return float(np.trapezoid(power[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def power_figures(waves):
    accesses, clocking = stimulus.SEQUENCES["power"], stimulus.CLOCKINGS["power"]
    _require_span(waves, stimulus.end_time(accesses, clocking))
    start, stop = clocking.edge(0), clocking.edge(len(accesses))
    shares = {source: _source_power(waves, source, start, stop) for source in ("vdd", "vddl", "vfbb", "vrbb")}
    total = sum(shares.values())
    figures = {"average_uw": 1e6 * total, "sequencer_share": shares["vddl"] / total}
    figures |= {f"{source}_uw": 1e6 * value for source, value in shares.items()}
    time = waves["time"]
    figures |= rail_dips(waves, start, stop)
    reads = stimulus.expected_reads(accesses)
    figures["wrong_bits"] = sum(bin(_read_bits(waves, _sample_time(clocking, index, time[-1]), _supply(waves)) ^ data).count("1")
                                for index, _, data in reads)
    return figures


def _point_power(point, source):
    """Power that the bench source V<source> delivers at an operating point, measured from VSS."""
    node = f"{source}_src" if f"{source}_src" in point else source
    for name in (node, "vss", f"i(v{source})"):
        if name not in point:
            raise WaveError(f"the operating point has no {name}")
    return -(point[node] - point["vss"]) * point[f"i(v{source})"]


# A legal idle point of either array draws tens of nanoamperes from a source (the grounded array takes about
# 35 nA at ff, 105 C, 1.98 V). A false operating point, with cells half on, draws microamperes or more.
FALSE_POINT_CURRENT = 1e-6
# a stored 0 must sit within this share of VDD from VSS, and a 1 within it from VDD
STATE_MARGIN = 0.1
ARRAY_SOURCES = ("vdd", "vfbb", "vrbb", "vddg")


def _holds_zero(low, high, vdd):
    return low < STATE_MARGIN * vdd and high > (1 - STATE_MARGIN) * vdd


def cell_states(nodes, vdd):
    """Cells of both arrays that lost the 0 they were set to hold, from the operating point's node table.

    A cell's storage nodes are x.q and x.qb in a schematic row and x_q and x_qb in the extracted one. Every
    cell of both arrays must appear under exactly one of the two forms; a missing one is an error.
    """
    if "v(vss)" not in nodes:
        raise WaveError("the node table has no v(vss)")
    lost = []
    for instance in ("xbiased", "xbaseline"):
        for row in range(ROWS):
            for bit in range(stimulus.BITS):
                cell = f"{instance}.xrow{row}.xcell{bit}"
                forms = [[f"v({cell}{joint}{node})" for node in ("q", "qb")] for joint in (".", "_")]
                found = [names for names in forms if all(name in nodes for name in names)]
                if len(found) != 1 or any(name in nodes for names in forms if names not in found for name in names):
                    raise WaveError(f"the node table holds the storage nodes of {cell} {len(found)} times, not once")
                low, high = (float(nodes[name][0]) - float(nodes["v(vss)"][0]) for name in found[0])
                if not _holds_zero(low, high, vdd):
                    lost.append(cell)
    return lost


def standby_figures(point, nodes):
    """Idle power of the biased array with its controllers against the grounded-body array, and its split.

    The split comes from probes on their own sources: one cell with both wells at VRBB and one with grounded
    wells (each with the power of its reverse-biased junctions), one deselected controller and one row's two
    well loads. The floor is the ratio that would be left if reverse bias removed every cell's channel leakage.
    """
    vdd = point.get("vdd", float("nan")) - point.get("vss", float("nan"))
    if not vdd > 0:
        raise WaveError("the operating point has no supply voltage")
    for source in ARRAY_SOURCES:
        current = abs(point.get(f"i(v{source})", float("nan")))
        if not current < FALSE_POINT_CURRENT:
            raise WaveError(f"V{source} carries {current:.3g} A, a false operating point or a missing current")
    for probe in ("probe", "probeg"):
        low, high = (point.get(f"{probe}_{node}", float("nan")) - point["vss"] for node in ("q", "qb"))
        if not _holds_zero(low, high, vdd):
            raise WaveError(f"the {probe} cell lost its state (Q {low:.3f} V, QB {high:.3f} V)")
    lost = cell_states(nodes, vdd)
    if lost:
        raise WaveError(f"{len(lost)} cells lost their state, first {lost[0]}: not an idle point of the arrays")

    biased = {source: _point_power(point, source) for source in ("vdd", "vfbb", "vrbb")}
    baseline = _point_power(point, "vddg")
    cell = sum(_point_power(point, source) for source in ("vddc", "vblc", "vwellc"))
    grounded_cell = sum(_point_power(point, source) for source in ("vddk", "vblk"))
    controller = sum(_point_power(point, source) for source in ("vddr", "vfbbr", "vrbbr"))
    wells = sum(_point_power(point, source) for source in ("vddw", "vrbbw"))
    junction = {name: point.get(f"junction_{name}", float("nan")) for name in ("biased", "grounded")}
    total = sum(biased.values())
    bits = ROWS * stimulus.BITS
    if not min(baseline, total, cell, grounded_cell) > 0 or not all(value >= 0 for value in junction.values()):
        raise WaveError("an idle power is not positive, so no ratio can be formed")

    figures = {"leakage_ratio": total / baseline, "biased_nw": 1e9 * total, "baseline_nw": 1e9 * baseline,
               "per_bit_biased_pw": 1e12 * total / bits, "per_bit_baseline_pw": 1e12 * baseline / bits,
               "probe_vdd_share": _point_power(point, "vddc") / cell}
    figures |= {f"{source}_nw": 1e9 * value for source, value in biased.items()}
    figures["rails_share_of_baseline"] = (biased["vfbb"] + biased["vrbb"]) / baseline
    figures |= {"cell_biased_pw": 1e12 * cell, "cell_grounded_pw": 1e12 * grounded_cell,
                "cell_ratio": cell / grounded_cell,
                "cell_junction_share": junction["biased"] / cell,
                "cell_junction_share_grounded": junction["grounded"] / grounded_cell,
                "controller_pw": 1e12 * controller, "row_wells_pw": 1e12 * wells,
                "controllers_share_of_baseline": ROWS * controller / baseline,
                "wells_share_of_baseline": ROWS * wells / baseline,
                "floor_ratio": (bits * junction["biased"] + ROWS * (controller + wells)) / baseline,
                "split_closure": (bits * cell + ROWS * (controller + wells)) / total}
    return figures


def standby_tables(folder):
    return standby_figures(load_point(Path(folder, "standby.txt")), load_raw(Path(folder, "standby_nodes.raw")))


def powerup_figures(folder, orders):
    """Rows left forward after each supply order, and the wells' and word lines' peaks over every ramp.

    Forward bias is counted from VSS and never below zero, because a well below VSS is reverse biased and a
    run whose wells never rise should read 0, not a small negative number.
    """
    forward, access_peak, driver_peak, word_line_peak = 0, 0.0, 0.0, 0.0
    for order in range(1, orders + 1):
        waves = _relative(load(Path(folder, f"powerup{order}.txt")))
        time = waves["time"]
        rail = value_at(time, vector(waves, "vrbb"), time[-1])
        vdd = value_at(time, vector(waves, "vdd"), time[-1])
        for row in range(ROWS):
            wells = [value_at(time, vector(waves, f"{well}{row}"), time[-1]) for well in ("pwa", "pwd")]
            word_line = value_at(time, vector(waves, f"wl{row}"), time[-1])
            forward += int(any(abs(well - rail) > STANDBY_TOLERANCE for well in wells) or word_line > 0.1 * vdd)
            access_peak = max(access_peak, float(np.max(vector(waves, f"pwa{row}"))))
            driver_peak = max(driver_peak, float(np.max(vector(waves, f"pwd{row}"))))
            word_line_peak = max(word_line_peak, float(np.max(vector(waves, f"wl{row}"))) / vdd)
    return {"rows_forward": forward, "pwa_peak_v": access_peak, "pwd_peak_mv": 1e3 * driver_peak,
            "word_line_peak_pct": 100 * word_line_peak}


# The idle bench's sources: the pieces of VDD, one a block, then the sequencer's VDDL and the rails
IDLE_VDD_BLOCKS = {"vdda": "array", "vddd": "decoder", "vddr": "replica", "vddc": "columns", "vdds": "sense",
                   "vddp": "power_on"}
# Both averaging windows lie at the end of the run, after the accesses, and must agree to 2% or to 1 nW, a
# third of a percent of the idle row. VRBB settles through 1 kOhm with a time constant of about 50 ns, while
# the sense amplifiers' tail nodes and the decoder's stack nodes still fall by a few percent a microsecond at ss,
# where the whole macro draws about 15 nW.
IDLE_WINDOW = 200e-9
IDLE_SETTLED_PCT = 2.0
IDLE_SETTLED_W = 1e-9


def _window_mean(waves, name, start, stop):
    time = waves["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise WaveError(f"the window {start:.4g} to {stop:.4g} s holds fewer than two samples")
    return float(np.trapezoid(vector(waves, name)[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def _idle_split(waves, start, stop):
    """Power of every source and block, and each pin's current into the macro, averaged over the window."""
    names = ["vdda", "vfbb_src", "vrbb_src", "i(vvddl)", "i(vvfbb)", "i(vvrbb)", "i(vvrbbp)", "i(vvssk)",
             *(f"i(v{source})" for source in IDLE_VDD_BLOCKS)]
    mean = {name: _window_mean(waves, name, start, stop) for name in names}
    vdd = mean["vdda"]
    delivered = {source: -vdd * mean[f"i(v{source})"] for source in (*IDLE_VDD_BLOCKS, "vddl")}
    delivered["vfbb"] = -mean["vfbb_src"] * mean["i(vvfbb)"]
    delivered["vrbb"] = -mean["vrbb_src"] * mean["i(vvrbb)"]
    # the power-on node's current into VRBB comes back through its probe, from VRBBP to VRBB
    power_on_rail = mean["vrbb_src"] * mean["i(vvrbbp)"]
    blocks = {block: delivered[source] for source, block in IDLE_VDD_BLOCKS.items()}
    blocks["array"] += delivered["vfbb"] + delivered["vrbb"] - power_on_rail
    blocks["power_on"] += power_on_rail
    blocks["sequencer"] = delivered["vddl"]
    pins = {"vdd": -sum(mean[f"i(v{source})"] for source in IDLE_VDD_BLOCKS), "vddl": -mean["i(vvddl)"],
            "vfbb": -mean["i(vvfbb)"], "vrbb": -mean["i(vvrbb)"]}
    return sum(delivered.values()), blocks, pins, mean["i(vvssk)"]


def idle_figures(waves):
    accesses, clocking = stimulus.SEQUENCES["idle"], stimulus.CLOCKINGS["idle"]
    end, last = waves["time"][-1], clocking.edge(len(accesses))
    if end < last + 3 * IDLE_WINDOW:
        raise WaveError(f"the run ends at {end:.4g} s, too soon after the last access ({last:.4g} s) to settle")

    # the accesses before the idle time must have worked, or the idle state is not the macro's own
    vdd = _supply(waves, "vdda")
    reads = stimulus.expected_reads(accesses)
    for index, _, data in reads:
        word = _read_bits(waves, _sample_time(clocking, index, end), vdd)
        if word != data:
            raise WaveError(f"read {index} returned {word:#06x}, not {data:#06x}, so the idle state is not a legal one")
    held = _read_bits(waves, end, vdd)
    if held != reads[-1][2]:
        raise WaveError(f"Q moved to {held:#06x} while the macro idled")

    earlier, _, _, _ = _idle_split(waves, end - 2 * IDLE_WINDOW, end - IDLE_WINDOW)
    total, blocks, pins, keepers = _idle_split(waves, end - IDLE_WINDOW, end)
    if total <= 0:
        raise WaveError(f"the macro delivers {total:.4g} W in idle, so a source or its sign is wrong")
    drift = 100 * abs(total - earlier) / total
    if drift > IDLE_SETTLED_PCT and abs(total - earlier) > IDLE_SETTLED_W:
        raise WaveError(f"the idle power still moves {drift:.3g}% ({1e9 * abs(total - earlier):.3g} nW) between the last"
                        f" two {IDLE_WINDOW * 1e9:g} ns windows")
    figures = {"idle_power_nw": 1e9 * total, "settling_pct": drift, "settling_nw": 1e9 * (earlier - total)}
    figures |= {f"{pin}_na": 1e9 * current for pin, current in pins.items()}
    figures |= {f"{block}_nw": 1e9 * power for block, power in blocks.items()}
    figures["keepers_na"] = 1e9 * keepers
    figures["periphery_nw"] = 1e9 * sum(blocks[name] for name in ("decoder", "replica", "columns", "sense", "sequencer"))
    return figures


# the six orders in which VDD, VFBB and VRBB can come up
POWER_UP_RUNS = range(6)

BENCHES = {
    "macro": lambda folder, unmeasured: function_figures(_relative(load(Path(folder, "macro.txt")))),
    "macro_safe": lambda folder, unmeasured: function_figures(_relative(load(Path(folder, "macro_safe.txt"))), "function_safe"),
    "access": lambda folder, unmeasured: access_figures(_relative(load(Path(folder, "access.txt"))), unmeasured)
    | devices.folder_figures(folder, ["access_nodes.raw"]),
    "write": lambda folder, unmeasured: write_figures(_relative(load(Path(folder, "write.txt")))),
    "write_mismatch": lambda folder, unmeasured: write_mismatch_figures(load(Path(folder, "write_mismatch.txt"))),
    "power": lambda folder, unmeasured: power_figures(_relative(load(Path(folder, "power.txt")))),
    "idle": lambda folder, unmeasured: idle_figures(load(Path(folder, "idle.txt"))),
    "standby": lambda folder, unmeasured: standby_tables(folder) | devices.folder_figures(folder, ["standby_nodes.raw"]),
    "powerup": lambda folder, unmeasured: powerup_figures(folder, len(POWER_UP_RUNS))
    | devices.folder_figures(folder, [f"powerup{order}_nodes.raw" for order in range(1, len(POWER_UP_RUNS) + 1)]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    unmeasured = {}
    try:
        figures = BENCHES[args.bench](args.folder, unmeasured)
    except (WaveError, ValueError) as error:
        print(f"benchpost {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # left out, so that sign-off fails the rows that judge them
    for name, reason in unmeasured.items():
        print(f"benchpost {args.bench}: {name} not measured: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
