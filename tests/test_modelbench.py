import shutil

import numpy as np
import pytest

from plumwell import modelbench
from plumwell.modelbench import BenchError
from plumwell.waves import WaveError

VDD = 1.8
NS = 1e-9


def _wave(time, knots, start):
    """Piecewise-linear waveform through (ns, volts) knots, flat at start before the first."""
    times = [0.0] + [1e-9 * when for when, _ in knots]
    values = [start] + [value for _, value in knots]
    return np.interp(time, times, values)


def _step(time, edges, low=0.0, high=VDD, ramp=0.04):
    """A logic signal toggling with its 50% point at each edge (ns), starting low."""
    knots, level = [], low
    for when in edges:
        new = high if level == low else low
        knots += [(when - ramp / 2, level), (when + ramp / 2, new)]
        level = new
    return _wave(time, knots, low)


def path_waves(q0_edges=(72.7,)):
    """A read at 70 ns (CLK high 10 ns) after a write at 50 ns, every step at a known time."""
    time = np.arange(0, 96e-9, 5e-12)
    reverse, forward = -0.3, 0.33
    waves = {"time": time, "vdd": np.full_like(time, VDD), "vfbb": np.full_like(time, forward),
             "vrbb": np.full_like(time, reverse)}
    waves["clk"] = _step(time, [50, 60, 70, 80])
    waves["dec_en"] = _step(time, [50.4, 61.0, 70.4, 81.0])
    waves["pch_n"] = waves["dec_en"]
    waves["we"] = _step(time, [50.9, 60.3])
    waves["rs0"] = _step(time, [70.8, 81.3])
    waves["wl_en"] = _step(time, [71.8, 80.3])
    waves["sae"] = _step(time, [72.3, 80.3])
    # word line through 10% at 72.0 ns and back at 80.6 ns
    waves["wl0"] = _wave(time, [(71.98, 0), (72.0, 0.1 * VDD), (72.2, VDD), (80.4, VDD), (80.6, 0.1 * VDD), (80.62, 0)], 0.0)
    # driver well settles at 71.2 ns, access well leaves VRBB at 71.0 ns and reaches VFBB - 0.15 V at 71.5 ns
    waves["pwd0"] = _wave(time, [(70.9, reverse), (71.2, -0.03), (71.4, 0.0), (82.0, 0.0), (82.5, reverse + 0.03), (82.7, reverse)], reverse)
    waves["pwa0"] = _wave(time, [(70.9, reverse), (71.0, reverse + 0.03), (71.5, forward - 0.15), (71.8, forward),
                                 (82.5, forward), (83.0, reverse + 0.03), (83.3, reverse)], reverse)
    # bitline 0 falls at 1 V/ns from 0.1 ns after the word line at 10%, bitline 1 at 2 V/ns at once
    waves["bl0"] = _wave(time, [(72.1, VDD), (73.6, 0.3), (80.6, 0.3), (81.0, VDD)], VDD)
    waves["blb0"] = np.full_like(time, VDD)
    waves["bl1"] = np.full_like(time, VDD)
    waves["blb1"] = _wave(time, [(72.0, VDD), (72.75, 0.3), (80.6, 0.3), (81.0, VDD)], VDD)
    # the second read returns 0xAAAA after 0x5555: bit 0 falls, bit 1 rises
    waves["q0"] = _step(time, [40.0, *q0_edges])
    waves["q1"] = _step(time, [72.8])
    # the last wake-up tap and the trim stage behind it, 0.25 ns apart
    waves["last_tap"] = _step(time, [71.3, 80.1])
    waves["trim_stage"] = _step(time, [71.55, 80.15])
    return waves


TAPS = ("last_tap", "trim_stage")


def test_path_step_times():
    figures = modelbench.path_figures(path_waves(), VDD, taps=TAPS)
    expected = {"t_clock_to_dec_en_ns": 0.4, "t_clock_to_wl_en_ns": 1.8, "t_wl_en_to_sae_ns": 0.5, "t_clock_to_we_ns": 0.9,
                "t_clock_fall_to_wl_en_ns": 0.3, "t_clock_fall_to_dec_en_ns": 1.0, "t_decoder_ns": 0.4,
                "t_decoder_release_ns": 0.3, "t_wake_ns": 0.7, "t_well_leave_ns": 0.2, "t_release_ns": 1.7,
                "t_wordline_ns": 0.2, "t_wordline_fall_ns": 0.3, "t_sense_ns": 0.5, "path_read_ns": 2.8,
                "t_trim_stage_ns": 0.25}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name
    # the smaller split of the two columns, its rate and its delay from the word line at 10%
    assert figures["split_at_sae_mv"] == pytest.approx(200, abs=3)
    assert figures["split_rate_v_per_ns"] == pytest.approx(1.0, abs=0.02)
    assert figures["t_cell_ramp_ns"] == pytest.approx(0.2, abs=0.02)


def test_path_q_on_the_wrong_edge_fails():
    # bit 0 rising on the second read instead of falling
    with pytest.raises(WaveError):
        modelbench.path_figures(path_waves(q0_edges=(68.0, 72.7)), VDD, taps=TAPS)


def test_path_missing_vector_fails():
    waves = path_waves()
    del waves["sae"]
    with pytest.raises(WaveError):
        modelbench.path_figures(waves, VDD, taps=TAPS)


def _standby_rows(scale=None, temp=105):
    vdd, rows = 1.8, []
    for level in (0.0, -0.1, -0.2, -0.3, -0.4):
        shape = 1 - np.exp(level / (8.617e-5 * (temp + 273.15)))
        well = 7.0 + 5.0 * shape
        channel = 0.5 + 3.0 * np.exp(level / 0.12)
        rows.append({"level": level, "well_pa": well, "cell_pw": vdd * channel + (vdd - level) * 7.0 - level * 5.0 * shape,
                     "controller_pw": 20 * np.exp(-3 * (level + 0.3) + 40 * (level + 0.3) ** 2), "diode_pw": (vdd - level) * (9.0 + 5.0 * -level)})
    if scale:
        rows[2]["controller_pw"] *= scale
    return vdd, rows


def test_leakage_fit_known_answer():
    vdd, rows = _standby_rows()
    fit = modelbench.fit_leakage(rows, vdd, 105, -0.3)
    expected = {"i_channel_p_pa": 0.5, "i_channel_n_pa": 3.0, "v_body_v": 0.12, "i_junction_pa": 7.0,
                "i_junction_vss_pa": 5.0, "p_controller_pw": 20, "controller_slope_per_v": -3, "controller_curvature_per_v2": 40,
                "i_diode_pa": 9.0, "g_diode_pa_per_v": 5.0}
    for name, value in expected.items():
        assert fit[name] == pytest.approx(value, rel=0.01), name


def test_leakage_fit_rejects_a_point_off_its_curve():
    vdd, rows = _standby_rows(scale=2.0)
    with pytest.raises(BenchError, match="controller_pw"):
        modelbench.fit_leakage(rows, vdd, 105, -0.3)


def test_leakage_fit_needs_grounded_wells():
    vdd, rows = _standby_rows()
    with pytest.raises(BenchError):
        modelbench.fit_leakage(rows[1:], vdd, 105, -0.3)


def test_leakage_fit_rejects_a_negative_current():
    vdd, rows = _standby_rows()
    rows[2]["well_pa"] = -rows[2]["well_pa"]
    with pytest.raises(BenchError):
        modelbench.fit_leakage(rows, vdd, 105, -0.3)


def test_echoed_figures():
    log = "Circuit: x\ni_cell_read = 1.5e-04\np_cell0 = -2E-11\n"
    assert modelbench.echoed(log, ["i_cell_read", "p_cell0"]) == {"i_cell_read": 1.5e-4, "p_cell0": -2e-11}
    with pytest.raises(BenchError, match="p_ctl0"):
        modelbench.echoed(log, ["p_ctl0"])
    with pytest.raises(BenchError):
        modelbench.echoed("i_cell_read = nan\n", ["i_cell_read"])
    with pytest.raises(BenchError):
        modelbench.echoed("i_cell_read = 1.5e-4x\n", ["i_cell_read"])


def test_read_error_known_answer():
    assert modelbench.read_error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert modelbench.read_error_pct(1.8, 2.0) == pytest.approx(10.0)
    with pytest.raises(BenchError):
        modelbench.read_error_pct(2.0, 0.0)


def test_rail_levels(tmp_path):
    rails = tmp_path / "rails.sp"
    rails.write_text("* rails\n.param vfbb=0.33 vrbb=-0.3\n")
    assert modelbench.rail_levels(rails) == {"vfbb": 0.33, "vrbb": -0.3}
    rails.write_text("* rails\n.param vfbb=0.33\n")
    with pytest.raises(BenchError):
        modelbench.rail_levels(rails)


def test_corner_needs_signoff_environment():
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        modelbench.corner_from_environment({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                                            "SIGNOFF_DIR": "/tmp", "SIGNOFF_NETLIST": "cells.spice"})


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_read_is_the_sum_of_its_steps(tmp_path):
    steps = {"t_clock_to_wl_en_ns": 1.5, "t_wl_en_to_sae_ns": 0.6, "t_sense_ns": 0.4, "t_wordline_ns": 0.2,
             "i_cell_read_ua": 100.0, "c_bitline_ff": 50.0, "t_cell_ramp_ns": 0.0}
    figures = modelbench.run_model(steps, tmp_path, {"vdd_v": 1.8})
    assert figures["model_read_ns"] == pytest.approx(2.5, abs=1e-3)
    assert figures["model_wrong_bits"] == 0
    # 2 V/ns for 0.4 ns from the word line to SAE
    assert figures["model_split_at_sae_mv"] == pytest.approx(800, abs=1)
    # a 0.2 ns ramp of the cell current costs half of it; within the ramp the split grows as the square
    ramped = modelbench.run_model(steps | {"t_cell_ramp_ns": 0.2}, tmp_path / "ramped", {"vdd_v": 1.8})
    assert ramped["model_split_at_sae_mv"] == pytest.approx(600, abs=1)
    slow = modelbench.run_model(steps | {"t_cell_ramp_ns": 0.8}, tmp_path / "slow", {"vdd_v": 1.8})
    assert slow["model_split_at_sae_mv"] == pytest.approx(200, abs=1)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_early_sense_leaves_q_unknown(tmp_path):
    steps = {"t_wl_en_to_sae_ns": 0.25, "t_wordline_ns": 0.2, "i_cell_read_ua": 10.0, "c_bitline_ff": 100.0, "t_cell_ramp_ns": 0.0}
    with pytest.raises(BenchError, match="never changed"):
        modelbench.run_model(steps, tmp_path, {"vdd_v": 1.8})
