import numpy as np
import pytest

from plumwell import offset
from plumwell.waves import WaveError

VDD = 1.62
STEP = 5e-12


def ramp_run(rising_trip, falling_trip=None, swap_inputs=False, invert=False, span=0.07):
    """The bench's ramp: BL - BLB from -span to +span and back at 1 mV/ns, a decision every 2 ns from 1 ns.

    The amplifier decides 1 above rising_trip on the way up and above falling_trip on the way down.
    """
    falling_trip = rising_trip if falling_trip is None else falling_trip
    time = np.arange(0, 281e-9, STEP)
    half = 140e-9
    split = np.where(time < half, -span + 2 * span * time / half, span - 2 * span * (time - half) / half)
    common = VDD - 0.05
    bl, blb = common + split / 2, common - split / 2
    if swap_inputs:
        bl, blb = blb, bl
    enable, q = np.zeros_like(time), np.zeros_like(time)
    for start in np.arange(1e-9, 281e-9, 2e-9):
        enable += np.interp(time, [start, start + 0.1e-9, start + 1.0e-9, start + 1.1e-9], [0, VDD, VDD, 0], left=0, right=0)
        trip = rising_trip if start < half else falling_trip
        level = VDD * float(np.interp(start, time, split) > trip)
        if invert:
            level = VDD - level
        q[time >= start + 0.4e-9] = level
    return {"time": time, "vdd": np.full_like(time, VDD), "bl": bl, "blb": blb, "sae": enable, "q": q}


@pytest.mark.parametrize("trip", [0.0203, -0.0117])
def test_trip_point_known_answer(trip):
    figures = offset.offset_figures(ramp_run(trip))
    # decisions are 2 mV apart, so each trip point is placed within 1 mV
    assert figures["offset_high_mv"] == pytest.approx(1e3 * trip, abs=1.0)
    assert figures["offset_low_mv"] == pytest.approx(1e3 * trip, abs=1.0)
    assert figures["offset_mv"] == pytest.approx(1e3 * trip, abs=1.0)


def test_hysteresis_widens_the_window_both_ways():
    figures = offset.offset_figures(ramp_run(0.0052, -0.0031))
    assert figures["offset_high_mv"] == pytest.approx(5.2, abs=1.0)
    assert figures["offset_low_mv"] == pytest.approx(-3.1, abs=1.0)
    assert figures["offset_window_mv"] == pytest.approx(8.3, abs=2.0)


def test_hysteresis_the_other_way_round():
    figures = offset.offset_figures(ramp_run(-0.0031, 0.0052))
    assert figures["offset_high_mv"] == pytest.approx(5.2, abs=1.0)
    assert figures["offset_low_mv"] == pytest.approx(-3.1, abs=1.0)


def test_swapped_bitlines_fail():
    with pytest.raises(WaveError, match="swapped"):
        offset.offset_figures(ramp_run(0.01, swap_inputs=True))


def test_an_output_of_the_wrong_sense_fails():
    with pytest.raises(WaveError, match="swapped"):
        offset.offset_figures(ramp_run(0.01, invert=True))


def test_an_offset_beyond_the_ramp_fails():
    with pytest.raises(WaveError, match="did not cross"):
        offset.offset_figures(ramp_run(0.09))


def test_a_run_with_too_few_decisions_fails():
    run = ramp_run(0.0)
    short = {name: values[run["time"] < 4e-9] for name, values in run.items()}
    with pytest.raises(WaveError, match="too few"):
        offset.offset_figures(short)


def test_a_missing_vector_fails():
    run = ramp_run(0.0)
    del run["blb"]
    with pytest.raises(WaveError, match="blb"):
        offset.offset_figures(run)


def test_main_fails_on_a_missing_table(tmp_path, capsys):
    assert offset.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_prints_the_figures(tmp_path, capsys):
    run = ramp_run(0.012)
    names = ["time", "vdd", "bl", "blb", "sae", "q"]
    header = " time " + " ".join(f"v({name})" for name in names[1:])
    rows = np.column_stack([run[name] for name in names])[::4]
    (tmp_path / "sense_offset.txt").write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    assert offset.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_high_mv"]) == pytest.approx(12, abs=1.0)
