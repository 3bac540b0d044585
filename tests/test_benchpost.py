import shutil
from pathlib import Path

import numpy as np
import pytest

from plumwell import benchpost, stimulus
from raw_tables import write_raw

VDD = 1.8
CASES = Path(__file__).parent / "cases"


def function_table(flip_bit=None, late_driver_row=None, rail_bumps=()):
    """Ideal macro waveforms for the function sequence: each read's data on Q, each row's word line and wells.

    rail_bumps: (rail, access index, volts) moves of a bias rail during one access.
    """
    accesses, clocking = stimulus.SEQUENCES["function"], stimulus.CLOCKINGS["function"]
    time = np.arange(0, stimulus.end_time(accesses, clocking) + 1e-12, 0.05e-9)
    table = {"time": time, "v(clk)": np.zeros_like(time), "v(vdd)": np.full_like(time, VDD),
             "v(vfbb)": np.full_like(time, 0.4), "v(vrbb)": np.full_like(time, -0.23)}
    for rail, index, volts in rail_bumps:
        edge = clocking.edge(index)
        table[f"v({rail})"] = table[f"v({rail})"] + np.interp(time, [edge, edge + 1e-9, edge + 3e-9], [0, volts, 0])
    table |= {f"v(q{bit})": np.zeros_like(time) for bit in range(16)}
    for row in range(16):
        table[f"v(xmacro.wl{row})"] = np.zeros_like(time)
        table[f"v(xmacro.xarray.pwa{row})"] = np.full_like(time, -0.23)
        table[f"v(xmacro.xarray.pwd{row})"] = np.full_like(time, -0.23)
    memory = {}
    for index, access in enumerate(accesses):
        edge = clocking.edge(index)
        high = (time >= edge) & (time < edge + clocking.high)
        table["v(clk)"][high] = VDD
        awake = (time >= edge + 0.8e-9) & (time < edge + clocking.high + 0.5e-9)
        table[f"v(xmacro.xarray.pwa{access.address})"][awake] = 0.35
        table[f"v(xmacro.xarray.pwd{access.address})"][awake] = -0.1 if access.address == late_driver_row else 0.0
        word_line = (time >= edge + 2e-9) & (time < edge + clocking.high)
        table[f"v(xmacro.wl{access.address})"][word_line] = VDD
        if access.kind == "write":
            memory[access.address] = access.data
        else:
            after = time >= edge + 3.5e-9
            for bit in range(16):
                table[f"v(q{bit})"][after] = VDD * (memory[access.address] >> bit & 1)
    if flip_bit is not None:
        last = clocking.edge(len(accesses) - 1) + 3.5e-9
        table[f"v(q{flip_bit})"][time >= last] = VDD - table[f"v(q{flip_bit})"][time >= last]
    return table


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def run(tmp_path, capsys, table, bench="macro", name="macro.txt"):
    write_table(tmp_path / name, table)
    code = benchpost.main([bench, str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {key: float(value) for key, value in printed.items()}


def test_clean_function_run_has_no_error(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, function_table())
    assert code == 0
    assert figures["errors"] == 0 and figures["wrong_bits"] == 0
    assert figures["least_pwa_at_wl10_v"] == pytest.approx(0.35)
    # the addressed access well is the highest well of the run
    assert figures["well_peak_v"] == pytest.approx(0.35) and figures["idle_pwa_peak_v"] == pytest.approx(-0.23)


def test_one_wrong_bit_is_counted_once(tmp_path, capsys):
    _, figures = run(tmp_path, capsys, function_table(flip_bit=5))
    assert figures["wrong_bits"] == 1 and figures["errors"] == 1


def test_driver_well_below_ground_counts_every_access_of_the_row(tmp_path, capsys):
    _, figures = run(tmp_path, capsys, function_table(late_driver_row=3))
    # row 3 is written and read once in each pattern
    assert figures["wells_out_of_order"] == 4
    assert figures["worst_pwd_at_wl10_mv"] == pytest.approx(100)


def test_rail_dips_of_a_quiet_run_are_zero(tmp_path, capsys):
    _, figures = run(tmp_path, capsys, function_table())
    assert figures["vfbb_dip_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["vrbb_dip_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.025, 0.012), (0.012, 0.025)])
def test_rail_dip_is_the_largest_move_either_way(tmp_path, capsys, first, second):
    # VRBB pulled up by the controllers' charge, VFBB pulled down, in two accesses of unequal size
    bumps = [("vrbb", 3, first), ("vrbb", 40, second), ("vfbb", 7, -0.006)]
    _, figures = run(tmp_path, capsys, function_table(rail_bumps=bumps))
    assert figures["vrbb_dip_mv"] == pytest.approx(25, abs=0.05)
    assert figures["vfbb_dip_mv"] == pytest.approx(6, abs=0.05)
    assert figures["errors"] == 0


def test_macro_run_without_the_reverse_rail_fails(tmp_path, capsys):
    table = function_table()
    del table["v(vrbb)"]
    code, figures = run(tmp_path, capsys, table)
    assert code == 1 and figures == {}


def test_missing_table_fails(tmp_path, capsys):
    assert benchpost.main(["macro", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_truncated_run_fails(tmp_path, capsys):
    table = {name: values[:len(values) // 2] for name, values in function_table().items()}
    code, figures = run(tmp_path, capsys, table)
    assert code == 1 and figures == {}


PROBES = (("vddc", 1.8, 20e-12), ("vblc", 1.8, 4e-12), ("vwellc", -0.23, -10e-12), ("vddk", 1.8, 30e-12),
          ("vblk", 1.8, 5e-12), ("vddr", 1.8, 50e-12), ("vfbbr", 0.4, 100e-12), ("vrbbr", -0.23, -200e-12),
          ("vddw", 1.8, 10e-12), ("vrbbw", -0.23, -10e-12))


def write_standby(folder, biased, baseline, reference=0.0, flip=None, probe_q=0.0, junction=30e-12, drop=None,
                  joint="_", both_forms_of=None):
    """An operating point as the standby deck writes it: sources at their levels above VSS, VSS at the
    reference, and the node table with every cell of both arrays holding 0 (flip names one that lost it).
    The biased array's storage nodes take the extracted form (xcell3_q) unless joint is '.'."""
    values = {"v(vss)": reference}
    for source, volts, amps in (("vdd", 1.8, biased[0]), ("vfbb_src", 0.4, biased[1]), ("vrbb_src", -0.23, biased[2]),
                                ("vddg", 1.8, baseline), *PROBES):
        values[f"v({source})"] = volts + reference
        values[f"i(v{source.removesuffix('_src')})"] = -amps
    values |= {"probe_q": reference + probe_q, "probe_qb": reference + 1.8, "probeg_q": reference,
               "probeg_qb": reference + 1.8, "junction_biased": junction, "junction_grounded": 20e-12}
    write_row(Path(folder, "standby.txt"), values)
    nodes = {name: values[:1] for name, values in write_device_run(Path(folder)).items() if name != "time"}
    nodes["v(vss)"] = np.array([reference])
    for instance, form in (("xbiased", joint), ("xbaseline", ".")):
        for row in range(16):
            for bit in range(16):
                cell = f"{instance}.xrow{row}.xcell{bit}"
                lost = cell == flip
                for node, level in (("q", 1.8 if lost else 0.01), ("qb", 0.01 if lost else 1.79)):
                    forms = (form, "." if form == "_" else "_") if cell == both_forms_of else (form,)
                    for joint_form in forms:
                        name = f"v({cell}{joint_form}{node})"
                        if name != drop:
                            nodes[name] = np.array([reference + level])
    write_raw(Path(folder, "standby_nodes.raw"), nodes, plot="Operating Point")


def write_row(path, values):
    path.write_text(" v(vss) " + " ".join(values) + "\n " + " ".join(f"{value:.9e}" for value in [0.0, *values.values()]) + "\n")


def run_standby(tmp_path, capsys, *args, **options):
    write_standby(tmp_path, *args, **options)
    code = benchpost.main(["standby", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {key: float(value) for key, value in printed.items()}


def test_standby_ratio_sums_every_source(tmp_path, capsys):
    # 1.8 V * 10 nA + 0.4 V * 1 nA + 0.23 V * 2 nA, the reverse rail sinking current from the wells
    code, figures = run_standby(tmp_path, capsys, (10e-9, 1e-9, -2e-9), 20e-9)
    assert code == 0
    assert figures["biased_nw"] == pytest.approx(18.86, rel=1e-4)
    assert figures["vrbb_nw"] == pytest.approx(0.46, rel=1e-4)
    assert figures["leakage_ratio"] == pytest.approx(18.86 / 36.0, rel=1e-4)
    assert figures["per_bit_baseline_pw"] == pytest.approx(36e3 / 256, rel=1e-4)


def test_standby_split_of_the_probes(tmp_path, capsys):
    code, figures = run_standby(tmp_path, capsys, (10e-9, 1e-9, -2e-9), 20e-9)
    assert code == 0
    cell = 1.8 * 24e-12 + 0.23 * 10e-12
    controller = 1.8 * 50e-12 + 0.4 * 100e-12 + 0.23 * 200e-12
    wells = 1.8 * 10e-12 + 0.23 * 10e-12
    assert figures["cell_biased_pw"] == pytest.approx(1e12 * cell, rel=1e-4)
    assert figures["cell_ratio"] == pytest.approx(cell / (1.8 * 35e-12), rel=1e-4)
    assert figures["cell_junction_share"] == pytest.approx(30e-12 / cell, rel=1e-4)
    assert figures["controller_pw"] == pytest.approx(1e12 * controller, rel=1e-4)
    assert figures["controllers_share_of_baseline"] == pytest.approx(16 * controller / 36e-9, rel=1e-4)
    assert figures["floor_ratio"] == pytest.approx((256 * 30e-12 + 16 * (controller + wells)) / 36e-9, rel=1e-4)
    assert figures["split_closure"] == pytest.approx((256 * cell + 16 * (controller + wells)) / 18.86e-9, rel=1e-4)


def test_standby_power_does_not_depend_on_the_reference_node(tmp_path, capsys):
    _, low = run_standby(tmp_path, capsys, (10e-9, 1e-9, -2e-9), 20e-9)
    _, shifted = run_standby(tmp_path, capsys, (10e-9, 1e-9, -2e-9), 20e-9, 0.23)
    assert shifted["biased_nw"] == pytest.approx(low["biased_nw"], rel=1e-9)
    assert shifted["controller_pw"] == pytest.approx(low["controller_pw"], rel=1e-9)


def test_standby_with_a_source_absorbing_power_overall_fails(tmp_path, capsys):
    code, _ = run_standby(tmp_path, capsys, (-10e-9, 0, 0), 20e-9)
    assert code == 1


@pytest.mark.parametrize("cell", ["xbiased.xrow7.xcell3", "xbaseline.xrow0.xcell15"])
def test_standby_with_one_cell_lost_fails(tmp_path, capsys, cell):
    code, figures = run_standby(tmp_path, capsys, (10e-9, 1e-9, -2e-9), 20e-9, flip=cell)
    assert code == 1 and figures == {}


def test_standby_with_a_lost_probe_cell_fails(tmp_path, capsys):
    code, figures = run_standby(tmp_path, capsys, (10e-9, 1e-9, -2e-9), 20e-9, probe_q=0.9)
    assert code == 1 and figures == {}


def test_standby_reads_a_schematic_array_too(tmp_path, capsys):
    code, figures = run_standby(tmp_path, capsys, (10e-9, 1e-9, -2e-9), 20e-9, joint=".")
    assert code == 0 and figures["leakage_ratio"] == pytest.approx(18.86 / 36.0, rel=1e-4)


def test_standby_with_a_missing_cell_fails(tmp_path, capsys):
    code, figures = run_standby(tmp_path, capsys, (10e-9, 1e-9, -2e-9), 20e-9, drop="v(xbiased.xrow4.xcell9_qb)")
    assert code == 1 and figures == {}


def test_standby_with_a_cell_under_both_names_fails(tmp_path, capsys):
    code, figures = run_standby(tmp_path, capsys, (10e-9, 1e-9, -2e-9), 20e-9, both_forms_of="xbiased.xrow2.xcell5")
    assert code == 1 and figures == {}


@pytest.mark.parametrize("currents", [((3e-6, 1e-9, -2e-9), 20e-9), ((10e-9, 1e-9, -2e-9), 7e-3)])
def test_standby_at_a_false_point_fails(tmp_path, capsys, currents):
    code, figures = run_standby(tmp_path, capsys, *currents)
    assert code == 1 and figures == {}


def test_standby_point_with_two_rows_fails(tmp_path, capsys):
    write_standby(tmp_path, (10e-9, 1e-9, -2e-9), 20e-9)
    text = (tmp_path / "standby.txt").read_text()
    (tmp_path / "standby.txt").write_text(text + text.splitlines()[1] + "\n")
    assert benchpost.main(["standby", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def write_device_run(folder, drain_peak=1.8):
    """A deck and its node table as the access and power-up benches leave them, with one drain peaking at drain_peak."""
    shutil.copy(CASES / "devices_small.sp", folder / "run.sp")
    shutil.copy(CASES / "devices_small_cells.sp", folder / "devices_small_cells.sp")
    time = np.linspace(0, 1e-9, 5)
    nodes = {"in": 0.0, "out": 0.0, "vdd": 1.8, "vpwr_global": 1.8, "xtop.mid": 1.8,
             "xtop.x1.a_27_47#": 0.0, "xtop.x2.a_27_47#": 0.0}
    vectors = {"time": time} | {f"v({name})": np.full_like(time, level) for name, level in nodes.items()}
    vectors["v(out)"] = np.array([0, 0, drain_peak, 0, 0])
    return vectors


def access_table(stuck_access_well_read=None, idle_spike=None, addressed_spike=None):
    """Ideal access-bench waveforms; one read can keep its access well at VSS, as with swapped well outputs."""
    accesses, clocking = stimulus.SEQUENCES["access"], stimulus.CLOCKINGS["access"]
    time = np.arange(0, stimulus.end_time(accesses, clocking) + 1e-12, 0.01e-9)
    table = {"time": time, "v(clk)": np.zeros_like(time), "v(vdd)": np.full_like(time, VDD),
             "v(vfbb)": np.full_like(time, 0.4)}
    for name in ("dec_en", "wl_en", "sae"):
        table[f"v(xmacro.{name})"] = np.zeros_like(time)
    table |= {f"v(q{bit})": np.zeros_like(time) for bit in range(16)}
    for row in range(16):
        for name, idle in (("wl", 0.0), ("rs", 0.0), ("xarray.pwa", -0.23), ("xarray.pwd", -0.23)):
            table[f"v(xmacro.{name}{row})"] = np.full_like(time, idle)
    for bit in range(16):
        table[f"v(xmacro.bl{bit})"] = np.full_like(time, VDD)
        table[f"v(xmacro.blb{bit})"] = np.full_like(time, VDD)

    def high(start, stop):
        return (time >= start) & (time < stop)

    memory, reads = {}, 0
    for index, access in enumerate(accesses):
        edge, row = clocking.edge(index), access.address
        end = edge + clocking.high
        table["v(clk)"][high(edge, end)] = VDD
        table["v(xmacro.dec_en)"][high(edge + 0.6e-9, end + 1e-9)] = VDD
        table[f"v(xmacro.rs{row})"][high(edge + 1.0e-9, end + 1e-9)] = VDD
        stuck = access.kind == "read" and reads == stuck_access_well_read
        table[f"v(xmacro.xarray.pwa{row})"][high(edge + 2.0e-9, end + 1.5e-9)] = 0.0 if stuck else 0.4
        if addressed_spike and addressed_spike[0] == index:
            table[f"v(xmacro.xarray.pwa{row})"][high(edge + 3.0e-9, edge + 3.2e-9)] = addressed_spike[1]
        if idle_spike and idle_spike[0] == index:
            table[f"v(xmacro.xarray.pwd{idle_spike[2]})"][high(edge + 3.0e-9, edge + 3.2e-9)] = idle_spike[1]
        table[f"v(xmacro.xarray.pwd{row})"][high(edge + 1.8e-9, end + 1.5e-9)] = 0.0
        table["v(xmacro.wl_en)"][high(edge + 2.8e-9, end)] = VDD
        table[f"v(xmacro.wl{row})"][high(edge + 3.0e-9, end)] = VDD
        if access.kind == "write":
            memory[row] = access.data
            continue
        reads += 1
        table["v(xmacro.sae)"][high(edge + 3.5e-9, end)] = VDD
        for bit in range(16):
            table[f"v(xmacro.blb{bit})"][high(edge + 3.2e-9, end)] = VDD - 0.5
            table[f"v(q{bit})"][time >= edge + 4.0e-9] = VDD * (memory[row] >> bit & 1)
    return table


def run_access(tmp_path, capsys, table, drain_peak=1.8):
    write_raw(tmp_path / "access_nodes.raw", write_device_run(tmp_path, drain_peak))
    return run(tmp_path, capsys, table, "access", "access.txt")


def test_access_steps_and_wells_of_a_clean_run(tmp_path, capsys):
    code, figures = run_access(tmp_path, capsys, access_table())
    assert code == 0
    assert figures["read_ns"] == pytest.approx(4.0, abs=0.02)
    assert figures["step_dec_en_ns"] == pytest.approx(0.6, abs=0.02)
    assert figures["step_pwd_settled_ns"] == pytest.approx(1.8, abs=0.02)
    assert figures["step_pwa_settled_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["step_wl_10_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["step_sae_ns"] == pytest.approx(3.5, abs=0.02)
    assert figures["wells_out_of_order"] == 0
    assert figures["split_at_sae_mv"] == pytest.approx(500, abs=1)
    assert figures["pwa_peak_v"] == pytest.approx(0.4)
    assert figures["pwd_peak_v"] == pytest.approx(0.0)
    assert figures["idle_pwa_peak_v"] == pytest.approx(-0.23)
    assert figures["well_peak_v"] == pytest.approx(0.4)
    assert figures["device_voltage_v"] == pytest.approx(1.8)


@pytest.mark.parametrize("addressed, idle", [(0.47, 0.43), (0.43, 0.47)])
def test_well_peak_is_the_highest_well_addressed_or_idle(tmp_path, capsys, addressed, idle):
    # access 2 reads row 3, so row 7 is idle then
    table = access_table(addressed_spike=(2, addressed), idle_spike=(2, idle, 7))
    _, figures = run_access(tmp_path, capsys, table)
    assert figures["pwa_peak_v"] == pytest.approx(addressed)
    assert figures["idle_pwd_peak_v"] == pytest.approx(idle)
    assert figures["well_peak_v"] == pytest.approx(max(addressed, idle))


def test_access_device_voltage_reads_the_deck_that_ran(tmp_path, capsys):
    _, figures = run_access(tmp_path, capsys, access_table(), drain_peak=2.05)
    assert figures["device_vds_v"] == pytest.approx(2.05)
    assert figures["device_voltage_v"] == pytest.approx(2.05)


def test_access_without_its_node_table_fails(tmp_path, capsys):
    write_device_run(tmp_path)
    code, figures = run(tmp_path, capsys, access_table(), "access", "access.txt")
    assert code == 1 and figures == {}


def test_access_with_a_device_net_not_saved_fails(tmp_path, capsys):
    vectors = write_device_run(tmp_path)
    del vectors["v(xtop.mid)"]
    write_raw(tmp_path / "access_nodes.raw", vectors)
    code, figures = run(tmp_path, capsys, access_table(), "access", "access.txt")
    assert code == 1 and figures == {}


def test_access_well_that_never_settles_counts_and_leaves_its_step_out(tmp_path, capsys):
    # the first toggling read is the second read, whose steps are printed
    write_table(tmp_path / "access.txt", access_table(stuck_access_well_read=1))
    write_raw(tmp_path / "access_nodes.raw", write_device_run(tmp_path))
    code = benchpost.main(["access", str(tmp_path)])
    printed = capsys.readouterr()
    figures = dict(line.split(" = ") for line in printed.out.splitlines())
    assert code == 0
    assert float(figures["wells_out_of_order"]) == 1
    assert float(figures["pwa_at_wl10_v"]) == pytest.approx(0.0)
    assert "step_pwa_settled_ns" not in figures
    assert "step_pwa_settled_ns not measured" in printed.err


def test_access_figures_without_a_place_for_missing_ones_fail(tmp_path):
    with pytest.raises(benchpost.WaveError, match="step_pwa_settled_ns"):
        write_table(tmp_path / "access.txt", access_table(stuck_access_well_read=1))
        benchpost.access_figures(benchpost.load(tmp_path / "access.txt"))


def write_powerup(folder, peaks=(), forward_row=None):
    """Six supply orders: rails and VDD up by 600 ns, every well at VRBB at the end unless forward_row is given.

    peaks: (order, vector, row, volts) short excursions during the ramp.
    """
    time = np.linspace(0, 900e-9, 901)
    for order in range(1, 7):
        table = {"time": time, "v(vdd)": np.interp(time, [10e-9, 110e-9], [0, VDD]),
                 "v(vfbb)": np.interp(time, [210e-9, 310e-9], [0, 0.4]),
                 "v(vrbb)": np.interp(time, [410e-9, 510e-9], [0, -0.23]), "v(clk)": np.where(time > 600e-9, VDD, 0)}
        for row in range(16):
            table[f"v(xmacro.wl{row})"] = np.zeros_like(time)
            for well in ("pwa", "pwd"):
                table[f"v(xmacro.xarray.{well}{row})"] = table["v(vrbb)"].copy()
        if forward_row is not None and order == 4:
            table[f"v(xmacro.xarray.pwa{forward_row})"][time > 700e-9] = 0.4
        for which, name, row, volts in peaks:
            if which == order:
                key = f"v(xmacro.{name}{row})" if name == "wl" else f"v(xmacro.xarray.{name}{row})"
                table[key] = table[key] + np.interp(time, [50e-9, 60e-9, 70e-9], [0, volts, 0])
        write_table(folder / f"powerup{order}.txt", table)
        write_raw(folder / f"powerup{order}_nodes.raw", write_device_run(folder, 1.9 if order == 5 else 1.8))


def run_powerup(tmp_path, capsys, **options):
    write_powerup(tmp_path, **options)
    code = benchpost.main(["powerup", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {key: float(value) for key, value in printed.items()}


def test_powerup_of_a_quiet_ramp(tmp_path, capsys):
    code, figures = run_powerup(tmp_path, capsys)
    assert code == 0
    assert figures["rows_forward"] == 0
    # the wells start at 0 V and never rise, so no forward bias
    assert figures["pwa_peak_v"] == pytest.approx(0, abs=1e-9)
    assert figures["pwd_peak_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["word_line_peak_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["device_voltage_v"] == pytest.approx(1.9)


@pytest.mark.parametrize("orders", [(2, 5), (5, 2)])
def test_powerup_peaks_are_the_worst_of_every_order(tmp_path, capsys, orders):
    peaks = [(orders[0], "pwa", 3, 0.55), (orders[1], "pwa", 9, 0.31), (orders[0], "pwd", 1, 0.012),
             (orders[1], "pwd", 2, 0.045), (6, "wl", 15, 0.27)]
    _, figures = run_powerup(tmp_path, capsys, peaks=peaks)
    assert figures["pwa_peak_v"] == pytest.approx(0.55, abs=1e-3)
    assert figures["pwd_peak_mv"] == pytest.approx(45, abs=1)
    # 0.27 V of a final 1.8 V
    assert figures["word_line_peak_pct"] == pytest.approx(15, abs=0.1)
    assert figures["rows_forward"] == 0


def test_powerup_counts_a_row_left_forward(tmp_path, capsys):
    _, figures = run_powerup(tmp_path, capsys, forward_row=6)
    assert figures["rows_forward"] == 1
    assert figures["pwa_peak_v"] == pytest.approx(0.4)


def test_powerup_with_an_order_missing_fails(tmp_path, capsys):
    write_powerup(tmp_path)
    (tmp_path / "powerup6.txt").unlink()
    assert benchpost.main(["powerup", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_powerup_with_a_node_table_missing_fails(tmp_path, capsys):
    write_powerup(tmp_path)
    (tmp_path / "powerup3_nodes.raw").unlink()
    assert benchpost.main(["powerup", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def write_mismatch_table(first=(1, 0.4e-9), second=(0, 0.6e-9)):
    """Two writes of one cell, each (data, time from WL 50% to the rising node at 90%); a time of None never flips."""
    time = np.arange(0, 20e-9, 5e-12)
    table = {"time": time, "v(vdd)": np.full_like(time, 1.62), "v(dq)": np.zeros_like(time),
             "v(wl0)": np.zeros_like(time)}
    q = np.zeros_like(time)
    for start, (data, delay) in ((7.8e-9, first), (14.8e-9, second)):
        table["v(dq)"][time > start - 3e-9] = 1.62 * data
        table["v(wl0)"] += np.interp(time, [start, start + 0.2e-9, start + 2.0e-9, start + 2.2e-9], [0, 1.62, 1.62, 0], left=0, right=0)
        if delay is None:
            continue
        # WL crosses 50% 0.1 ns after it starts, and the rising node reaches 90% delay later
        middle = start + 0.1e-9
        level = np.clip((time - middle) / (delay / 0.9), 0, 1) * 1.62
        q = np.where(time >= middle, level if data else 1.62 - level, q)
    table["v(xcell.q)"] = q
    table["v(xcell.qb)"] = 1.62 - q
    return table


def run_write_mismatch(tmp_path, capsys, table):
    return run(tmp_path, capsys, table, "write_mismatch", "write_mismatch.txt")


@pytest.mark.parametrize("first, second", [(0.4e-9, 0.9e-9), (0.9e-9, 0.4e-9)])
def test_write_mismatch_time_is_the_slower_write(tmp_path, capsys, first, second):
    code, figures = run_write_mismatch(tmp_path, capsys, write_mismatch_table((1, first), (0, second)))
    assert code == 0
    assert figures["unwritten"] == 0
    assert figures["time_ns"] == pytest.approx(0.9, abs=0.01)


def test_write_mismatch_without_a_flip_gives_no_time(tmp_path, capsys):
    code, figures = run_write_mismatch(tmp_path, capsys, write_mismatch_table(second=(0, None)))
    assert code == 0
    assert figures == {"unwritten": 1}


def test_write_mismatch_with_one_pulse_fails(tmp_path, capsys):
    table = write_mismatch_table()
    table["v(wl0)"][table["time"] > 12e-9] = 0
    code, figures = run_write_mismatch(tmp_path, capsys, table)
    assert code == 1 and figures == {}


def test_write_mismatch_without_the_cell_fails(tmp_path, capsys):
    table = write_mismatch_table()
    del table["v(xcell.qb)"]
    code, figures = run_write_mismatch(tmp_path, capsys, table)
    assert code == 1 and figures == {}


def test_access_without_an_idle_well_fails(tmp_path, capsys):
    table = access_table()
    del table["v(xmacro.xarray.pwd9)"]
    write_raw(tmp_path / "access_nodes.raw", write_device_run(tmp_path))
    code, figures = run(tmp_path, capsys, table, "access", "access.txt")
    assert code == 1 and figures == {}
