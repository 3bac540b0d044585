"""Butterfly SNM extractor against curves with known margins."""

from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from plumwell import snm

CASES = Path(__file__).parent / "cases"
STEP = 0.005


# ideal inverters
def grid(vdd):
    return np.linspace(0, vdd, int(round(vdd / STEP)) + 1)


def ramp(x, vdd, low_input, high_input, low_output=0.0):
    """Output at vdd up to low_input, straight down to low_output at high_input."""
    return np.interp(x, [low_input, high_input], [vdd, low_output])


def butterfly_of(vdd, first, second):
    """first drives QB from Q, second drives Q from QB."""
    sweep = grid(vdd)
    return sweep, ramp(sweep, vdd, *first), ramp(sweep, vdd, *second), sweep


def write_file(path, q_forced, qb_response, q_response, qb_forced, header=True):
    lines = [" v-sweep  dc1.v(xcell.q)  dc1.v(xcell.qb)  dc2.v(xcell.q)  dc2.v(xcell.qb)"] if header else []
    for row in zip(q_forced, q_forced, qb_response, q_response, qb_forced):
        lines.append("  ".join(f"{value:.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


# Known answers, worked by hand on the ideal ramps:
# symmetric, switching between 0.4 and 0.6 of vdd: the square sits on the flat
# output from the corner (0, 0.6), so the margin is 0.4 vdd.
# asymmetric, first 0.3..0.5 and second 0.45..0.55 at 1 V: one lobe is bounded
# by the first ramp, 0.55 + s = 2.5 - 5 s, so s = 0.325; the other by the second
# ramp, 1.1 s = 0.55 - 0.05, so s = 5/11.
def test_symmetric_pair():
    assert snm.static_noise_margin(*butterfly_of(1.0, (0.4, 0.6), (0.4, 0.6))) == pytest.approx(0.4, abs=1e-9)


def test_symmetric_pair_scales_with_supply():
    margin = snm.static_noise_margin(*butterfly_of(1.8, (0.72, 1.08), (0.72, 1.08)))
    assert margin == pytest.approx(0.72, abs=1e-9)


def test_unequal_lobes_minimum_either_order():
    forward = snm.butterfly(*butterfly_of(1.0, (0.3, 0.5), (0.45, 0.55)))
    reverse = snm.butterfly(*butterfly_of(1.0, (0.45, 0.55), (0.3, 0.5)))
    assert forward.margin == pytest.approx(0.325, abs=1e-9)
    assert reverse.margin == pytest.approx(0.325, abs=1e-9)
    assert sorted([forward.lobe_positive, forward.lobe_negative]) == pytest.approx([0.325, 5 / 11], abs=1e-9)

    # the small lobe changes side when the inverters change places
    assert forward.lobe_positive == pytest.approx(0.325, abs=1e-9)
    assert reverse.lobe_negative == pytest.approx(0.325, abs=1e-9)


def test_degraded_low_level():
    # Low outputs at 0.1 V, as in a read: the square now starts at (0.1, 0.6)
    # and meets the ramp 2.8 - 4.5 x, so 5.5 s = 1.75.
    margin = snm.static_noise_margin(*butterfly_of(1.0, (0.4, 0.6, 0.1), (0.4, 0.6, 0.1)))
    assert margin == pytest.approx(1.75 / 5.5, abs=1e-9)


# smooth curves against an independent search
def logistic(x, vdd, middle, gain):
    return vdd / (1 + np.exp(gain * (x - middle)))


def lobe_by_search(vdd, first, second):
    """Largest square with its lower left corner on the second curve and its upper right on the first."""
    def side(y0):
        x0 = logistic(y0, vdd, *second)
        gap = lambda s: logistic(x0 + s, vdd, *first) - y0 - s
        return brentq(gap, 0, 2 * vdd) if gap(0) > 0 else 0.0

    starts = np.linspace(0, vdd, 2001)
    best = starts[np.argmax([side(y0) for y0 in starts])]
    result = minimize_scalar(lambda y0: -side(y0), bounds=(best - vdd / 2000, best + vdd / 2000), method="bounded",
                             options={"xatol": 1e-9})
    return -result.fun


@pytest.mark.parametrize("vdd, first, second", [
    (1.8, (0.9, 20.0), (0.9, 20.0)),
    (1.62, (0.7, 12.0), (0.85, 25.0)),
    (1.98, (1.1, 8.0), (0.8, 15.0)),
])
def test_smooth_curves_within_a_millivolt(vdd, first, second):
    sweep = grid(vdd)
    curves = (sweep, logistic(sweep, vdd, *first), logistic(sweep, vdd, *second), sweep)
    measured = snm.butterfly(*curves)

    # mirror the butterfly about the diagonal for the other lobe
    upper = lobe_by_search(vdd, first, second)
    lower = lobe_by_search(vdd, second, first)
    assert measured.margin == pytest.approx(min(upper, lower), abs=1e-3)
    assert sorted([measured.lobe_positive, measured.lobe_negative]) == pytest.approx(sorted([upper, lower]), abs=1e-3)


def test_swapped_axes_of_one_curve_change_the_answer():
    # The second curve read as QB against Q (axes swapped) must not reproduce
    # the margin of the true butterfly.
    vdd, first, second = 1.62, (0.7, 12.0), (0.85, 25.0)
    sweep = grid(vdd)
    true_margin = snm.static_noise_margin(sweep, logistic(sweep, vdd, *first), logistic(sweep, vdd, *second), sweep)
    try:
        swapped = snm.static_noise_margin(sweep, logistic(sweep, vdd, *first), sweep[::-1],
                                          logistic(sweep[::-1], vdd, *second))
    except snm.ButterflyError:
        return
    assert abs(swapped - true_margin) > 0.02


# rejected curves
def test_single_crossing_is_not_bistable():
    # the first inverter's low level (0.3 V) is above the second's trip point
    with pytest.raises(snm.ButterflyError, match="not bistable"):
        snm.static_noise_margin(*butterfly_of(1.0, (0.4, 0.6, 0.3), (0.2, 0.3)))


def test_falling_sweep_is_rejected():
    q_forced, qb_response, q_response, qb_forced = butterfly_of(1.0, (0.4, 0.6), (0.4, 0.6))
    with pytest.raises(snm.ButterflyError, match="monotonically"):
        snm.static_noise_margin(q_forced[::-1], qb_response[::-1], q_response, qb_forced)


def test_repeated_point_is_rejected():
    q_forced, qb_response, q_response, qb_forced = butterfly_of(1.0, (0.4, 0.6), (0.4, 0.6))
    qb_forced = qb_forced.copy()
    qb_forced[100] = qb_forced[99]
    with pytest.raises(snm.ButterflyError, match="monotonically"):
        snm.static_noise_margin(q_forced, qb_response, q_response, qb_forced)


def test_not_a_number_is_rejected():
    q_forced, qb_response, q_response, qb_forced = butterfly_of(1.0, (0.4, 0.6), (0.4, 0.6))
    qb_response = qb_response.copy()
    qb_response[40] = np.nan
    with pytest.raises(snm.ButterflyError, match="finite"):
        snm.static_noise_margin(q_forced, qb_response, q_response, qb_forced)


# files and the command
def test_case_file(capsys):
    # the asymmetric ramps above, written as the decks write them
    assert snm.main([str(CASES / "butterfly_asymmetric.txt")]) == 0
    assert capsys.readouterr().out == "snm_mv = 325.00\n"


def test_file_without_header(tmp_path):
    path = write_file(tmp_path / "butterfly.txt", *butterfly_of(1.8, (0.72, 1.08), (0.72, 1.08)), header=False)
    assert snm.snm_from_file(path) == pytest.approx(0.72, abs=1e-6)


def test_missing_file(tmp_path, capsys):
    assert snm.main([str(tmp_path / "absent.txt")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err


def test_empty_file(tmp_path, capsys):
    path = tmp_path / "butterfly.txt"
    path.write_text("")
    assert snm.main([str(path)]) != 0
    assert capsys.readouterr().out == ""


def test_header_only(tmp_path, capsys):
    path = tmp_path / "butterfly.txt"
    path.write_text(" v-sweep  dc1.v(xcell.q)  dc1.v(xcell.qb)  dc2.v(xcell.q)  dc2.v(xcell.qb)\n")
    assert snm.main([str(path)]) != 0
    assert capsys.readouterr().out == ""


def test_row_cut_short(capsys):
    assert snm.main([str(CASES / "butterfly_truncated_row.txt")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "line 51" in captured.err


def test_text_inside_the_table(tmp_path, capsys):
    path = write_file(tmp_path / "butterfly.txt", *butterfly_of(1.0, (0.4, 0.6), (0.4, 0.6)))
    lines = path.read_text().splitlines()
    lines[80] = "Error: simulation interrupted"
    path.write_text("\n".join(lines) + "\n")
    assert snm.main([str(path)]) != 0
    assert capsys.readouterr().out == ""


def test_single_lobe_file(tmp_path, capsys):
    path = write_file(tmp_path / "butterfly.txt", *butterfly_of(1.0, (0.4, 0.6, 0.3), (0.2, 0.3)))
    assert snm.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not bistable" in captured.err


def test_same_sweep_twice(tmp_path, capsys):
    # what a deck leaves when its second sweep fails and the first is written twice
    q_forced, qb_response, _, _ = butterfly_of(1.0, (0.4, 0.6), (0.4, 0.6))
    path = write_file(tmp_path / "butterfly.txt", q_forced, qb_response, q_forced, qb_response)
    assert snm.main([str(path)]) != 0
    assert capsys.readouterr().out == ""
