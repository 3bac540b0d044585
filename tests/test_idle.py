import numpy as np
import pytest

from plumwell import benchpost, stimulus
from test_benchpost import run, write_table

VDD = 1.98
VFBB, VRBB = 0.33, -0.3
# currents that each source delivers into the macro, A
DRAWN = {"vdda": 10e-9, "vddd": 20e-9, "vddr": 2e-9, "vddc": 3e-9, "vdds": 4e-9, "vddl": 50e-9, "vddp": 0.5e-9}
RAIL_FBB = 1e-9
RAIL_RBB = -6e-9      # VRBB sinks the wells' current
POWER_ON_RAIL = -0.2e-9  # the power-on node's part of it


def idle_table(drift=0.0, wrong_read=False, q_moves=False, end=2000e-9, scale=1.0):
    accesses, clocking = stimulus.SEQUENCES["idle"], stimulus.CLOCKINGS["idle"]
    time = np.arange(0, end + 1e-12, 0.5e-9)
    table = {"time": time, "v(clk)": np.zeros_like(time), "v(vdda)": np.full_like(time, VDD),
             "v(vfbb_src)": np.full_like(time, VFBB), "v(vrbb_src)": np.full_like(time, VRBB)}
    table |= {f"v(q{bit})": np.zeros_like(time) for bit in range(16)}
    memory = {}
    for index, access in enumerate(accesses):
        edge = clocking.edge(index)
        table["v(clk)"][(time >= edge) & (time < edge + clocking.high)] = VDD
        if access.kind == "write":
            memory[access.address] = access.data
        else:
            data = memory[access.address] ^ (1 if wrong_read else 0)
            for bit in range(16):
                table[f"v(q{bit})"][time >= edge + 3.5e-9] = VDD * (data >> bit & 1)
    if q_moves:
        table["v(q15)"][time >= end - 50e-9] = VDD - table["v(q15)"][time >= end - 50e-9]
    # a slow decay on the decoder's current, relative to its settled value
    decay = 1 + drift * np.exp(-(time - 40e-9) / 600e-9)
    for source, current in DRAWN.items():
        table[f"i(v{source})"] = np.full_like(time, -current * scale) * (decay if source == "vddd" else 1)
    table["i(vvfbb)"] = np.full_like(time, -RAIL_FBB * scale)
    table["i(vvrbb)"] = np.full_like(time, -RAIL_RBB * scale)
    table["i(vvrbbp)"] = np.full_like(time, POWER_ON_RAIL * scale)
    table["i(vvssk)"] = np.full_like(time, 1e-12)
    return table


def run_idle(tmp_path, capsys, table):
    return run(tmp_path, capsys, table, bench="idle", name="idle.txt")


def test_idle_power_sums_every_pin(tmp_path, capsys):
    code, figures = run_idle(tmp_path, capsys, idle_table())
    assert code == 0
    total = VDD * sum(DRAWN.values()) + VFBB * RAIL_FBB + VRBB * RAIL_RBB
    assert figures["idle_power_nw"] == pytest.approx(1e9 * total, rel=1e-4)
    assert figures["vdd_na"] == pytest.approx(1e9 * (sum(DRAWN.values()) - DRAWN["vddl"]), rel=1e-4)
    assert figures["vddl_na"] == pytest.approx(50, rel=1e-4)
    assert figures["vrbb_na"] == pytest.approx(-6, rel=1e-4)
    assert figures["settling_pct"] == pytest.approx(0, abs=1e-6)


def test_idle_split_gives_each_block_its_sources(tmp_path, capsys):
    _, figures = run_idle(tmp_path, capsys, idle_table())
    assert figures["decoder_nw"] == pytest.approx(VDD * 20, rel=1e-4)
    assert figures["sequencer_nw"] == pytest.approx(VDD * 50, rel=1e-4)
    # the power-on node's share of VRBB moves from the array to it
    assert figures["power_on_nw"] == pytest.approx(VDD * 0.5 + 0.3 * 0.2, rel=1e-4)
    assert figures["array_nw"] == pytest.approx(VDD * 10 + VFBB * 1 + 0.3 * (6 - 0.2), rel=1e-4)
    parts = sum(figures[f"{block}_nw"] for block in ("array", "decoder", "replica", "columns", "sense", "sequencer", "power_on"))
    assert parts == pytest.approx(figures["idle_power_nw"], rel=1e-6)


def test_idle_that_has_not_settled_fails(tmp_path, capsys):
    code, figures = run_idle(tmp_path, capsys, idle_table(drift=10.0))
    assert code == 1 and "idle_power_nw" not in figures


def test_idle_that_settles_within_the_window_passes(tmp_path, capsys):
    code, figures = run_idle(tmp_path, capsys, idle_table(drift=1e-3))
    assert code == 0 and 0 < figures["settling_pct"] < 0.1 and figures["settling_nw"] > 0


def test_small_idle_power_may_move_by_under_a_nanowatt(tmp_path, capsys):
    # about 19 nW in all, the decoder's share still falling by about 0.4 nW over the last window
    code, figures = run_idle(tmp_path, capsys, idle_table(drift=6.0, scale=0.1))
    assert code == 0 and figures["settling_pct"] > 2 and 0 < figures["settling_nw"] < 1


def test_small_idle_power_moving_by_more_than_a_nanowatt_fails(tmp_path, capsys):
    code, figures = run_idle(tmp_path, capsys, idle_table(drift=15.0, scale=0.1))
    assert code == 1 and "idle_power_nw" not in figures


def test_idle_after_a_wrong_read_fails(tmp_path, capsys):
    code, _ = run_idle(tmp_path, capsys, idle_table(wrong_read=True))
    assert code == 1


def test_idle_with_q_moving_fails(tmp_path, capsys):
    code, _ = run_idle(tmp_path, capsys, idle_table(q_moves=True))
    assert code == 1


def test_idle_run_too_short_to_settle_fails(tmp_path, capsys):
    code, _ = run_idle(tmp_path, capsys, idle_table(end=600e-9))
    assert code == 1


def test_idle_without_a_block_source_fails(tmp_path, capsys):
    table = idle_table()
    del table["i(vvdds)"]
    code, _ = run_idle(tmp_path, capsys, table)
    assert code == 1


def test_idle_with_the_supply_currents_of_the_wrong_sign_fails(tmp_path, capsys):
    table = idle_table()
    for source in DRAWN:
        table[f"i(v{source})"] = -table[f"i(v{source})"]
    code, _ = run_idle(tmp_path, capsys, table)
    assert code == 1


def test_idle_without_its_table_fails(tmp_path, capsys):
    assert benchpost.main(["idle", str(tmp_path)]) == 1
