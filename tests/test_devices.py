import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from plumwell import devices, waves
from raw_tables import write_raw

CASES = Path(__file__).parent / "cases"

# the eight thin devices of cases/devices_small.sp, as (drain, gate, source)
EXPECTED = {
    "xtop.x1.x0": ("xtop.mid", "in", "vdd"),
    "xtop.x1.x1": ("xtop.mid", "xtop.x1.a_27_47#", "0"),
    "xtop.x1.x2": ("xtop.x1.a_27_47#", "in", "0"),
    "xtop.x2.x0": ("out", "xtop.mid", "vdd"),
    "xtop.x2.x1": ("out", "xtop.x2.a_27_47#", "0"),
    "xtop.x2.x2": ("xtop.x2.a_27_47#", "xtop.mid", "0"),
    "xm1": ("out", "in", "0"),
    "mdirect": ("out", "vpwr_global", "0"),
}


def small_devices():
    return devices.deck_devices(CASES / "devices_small.sp")


def test_flattening_finds_every_thin_device_and_names_its_nets_as_ngspice_does():
    found = {device.name: (device.drain, device.gate, device.source) for device in small_devices()}
    assert found == EXPECTED


def test_nets_leave_ground_out():
    nets = devices.nets(small_devices())
    assert "0" not in nets
    assert set(nets) == {net for terminals in EXPECTED.values() for net in terminals} - {"0"}


def deck(tmp_path, body):
    path = tmp_path / "deck.sp"
    path.write_text("title line\n" + body + "\n.end\n")
    return path


def test_an_undefined_subcircuit_fails(tmp_path):
    with pytest.raises(devices.NetlistError, match="not defined"):
        devices.deck_devices(deck(tmp_path, "X1 a b mystery"))


def test_a_wrong_node_count_fails(tmp_path):
    body = ".subckt pair a b\nX1 a b a 0 sky130_fd_pr__nfet_01v8\n.ends\nX1 n1 pair"
    with pytest.raises(devices.NetlistError, match="1 nodes for the 2 ports"):
        devices.deck_devices(deck(tmp_path, body))


def test_a_mos_with_a_model_that_is_not_the_kit_s_fails(tmp_path):
    with pytest.raises(devices.NetlistError, match="not the kit's"):
        devices.deck_devices(deck(tmp_path, "M1 d g s b nokit_nmos w=1 l=1"))


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(devices.NetlistError, match="no such netlist"):
        devices.deck_devices(deck(tmp_path, ".include absent.sp"))


def test_a_subcircuit_without_its_end_fails(tmp_path):
    with pytest.raises(devices.NetlistError, match="no .ends"):
        devices.deck_devices(deck(tmp_path, ".subckt open a\nR1 a 0 1"))


def two_devices():
    return [devices.Device("first", drain="d1", gate="g1", source="s1"),
            devices.Device("second", drain="d2", gate="g2", source="0")]


def table(**nodes):
    time = np.linspace(0, 1e-9, 5)
    return {"time": time} | {f"v({name})": np.asarray(values, dtype=float) for name, values in nodes.items()}


def test_worst_voltages_known_answer_keeps_gate_source_drain_apart():
    # first: gate 1.0, source dipping to -0.5, drain at -0.7; second: gate 1.0, drain rising to 1.9
    raw = table(d1=[-0.7] * 5, g1=[1.0] * 5, s1=[0, -0.5, 0, 0, 0], d2=[1.0, 1.0, 1.9, 1.0, 1.0], g2=[1.0] * 5)
    worst = devices.worst_voltages(two_devices(), raw)
    assert worst["vgs"] == (pytest.approx(1.5), "first")
    assert worst["vgd"] == (pytest.approx(1.7), "first")
    assert worst["vds"] == (pytest.approx(1.9), "second")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_devices_in_either_order(order):
    raw = table(d1=[1.2] * 5, g1=[0] * 5, s1=[0] * 5, d2=[1.7] * 5, g2=[0] * 5)
    worst = devices.worst_voltages(two_devices()[::order], raw)
    assert worst["vds"] == (pytest.approx(1.7), "second")
    assert worst["vgd"] == (pytest.approx(1.7), "second")


def test_the_peak_is_taken_over_time_not_at_the_end():
    raw = table(d1=[0, 2.1, 0, 0, 0], g1=[0] * 5, s1=[0] * 5, d2=[0] * 5, g2=[0] * 5)
    assert devices.worst_voltages(two_devices(), raw)["vds"][0] == pytest.approx(2.1)


def test_a_device_net_that_was_not_saved_fails():
    raw = table(d1=[0] * 5, g1=[0] * 5, s1=[0] * 5, d2=[0] * 5)
    with pytest.raises(waves.WaveError, match="1 device nets were not saved: g2"):
        devices.worst_voltages(two_devices(), raw)


def test_no_device_fails():
    with pytest.raises(waves.WaveError, match="no thin-oxide device"):
        devices.worst_voltages([], table(a=[0] * 5))


@pytest.mark.parametrize("swap", [False, True])
def test_figures_take_the_worst_run(tmp_path, swap):
    quiet = write_raw(tmp_path / "quiet.raw", table(d1=[1.0] * 5, g1=[0] * 5, s1=[0] * 5, d2=[0] * 5, g2=[0] * 5))
    loud = write_raw(tmp_path / "loud.raw", table(d1=[1.9] * 5, g1=[0] * 5, s1=[0] * 5, d2=[0] * 5, g2=[0] * 5))
    runs = [loud, quiet] if swap else [quiet, loud]
    result, where = devices.figures(two_devices(), runs)
    assert result["device_vds_v"] == pytest.approx(1.9)
    assert result["device_voltage_v"] == pytest.approx(1.9)
    assert result["thin_devices"] == 2
    assert where["vds"] == "first in loud.raw"


def test_folder_figures_read_the_deck_that_ran(tmp_path, capsys):
    for name in ("devices_small.sp", "devices_small_cells.sp"):
        shutil.copy(CASES / name, tmp_path / name)
    (tmp_path / "devices_small.sp").rename(tmp_path / "run.sp")
    nets = {net for terminals in EXPECTED.values() for net in terminals} - {"0"}
    values = {net: [1.8] * 5 if net in ("vdd", "vpwr_global") else [0.0] * 5 for net in nets}
    values["out"] = [0, 0, 1.95, 0, 0]
    write_raw(tmp_path / "nodes.raw", table(**values))
    assert devices.main([str(tmp_path), "nodes.raw"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # pmos xtop.x2.x0 has its drain at out and its source at VDD; mdirect's gate sits at 1.8 V over ground
    assert float(printed["device_vds_v"]) == pytest.approx(1.95)
    assert float(printed["device_vgs_v"]) == pytest.approx(1.8)
    assert float(printed["thin_devices"]) == 8


def test_folder_figures_fail_without_a_deck(tmp_path, capsys):
    write_raw(tmp_path / "nodes.raw", table(a=[0] * 5))
    assert devices.main([str(tmp_path), "nodes.raw"]) == 1
    assert capsys.readouterr().out == ""


def test_folder_figures_fail_without_a_table(tmp_path, capsys):
    shutil.copy(CASES / "devices_small.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "devices_small_cells.sp", tmp_path / "devices_small_cells.sp")
    assert devices.main([str(tmp_path), "nodes.raw"]) == 1
    assert capsys.readouterr().out == ""


# the binary reader

def test_reader_known_answer_from_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed to make the reader's known-answer table"
    shutil.copy(CASES / "raw_small.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "raw_small.sp"], cwd=tmp_path, check=True, capture_output=True)
    raw = waves.load_raw(tmp_path / "raw_small.raw")
    assert set(raw) == {"time", "v(a)", "v(b)", "v(x1.n#1)", "v(c)"}
    settled = raw["time"] > 1.5e-9
    # 1 V over four equal resistors in series
    assert raw["v(b)"][settled] == pytest.approx(0.75)
    assert raw["v(x1.n#1)"][settled] == pytest.approx(0.5)
    assert raw["v(c)"][settled] == pytest.approx(0.25)


def test_reader_reads_an_operating_point_without_time(tmp_path):
    path = write_raw(tmp_path / "op.raw", {"v(a)": [1.0], "v(b)": [0.5], "i(v1)": [-1e-3]}, "Operating Point")
    raw = waves.load_raw(path)
    assert raw["v(b)"][0] == 0.5 and list(raw) == ["v(a)", "v(b)", "i(v1)"]


def test_reader_fails_on_a_short_body(tmp_path):
    path = write_raw(tmp_path / "short.raw", table(a=[0, 1, 2, 3, 4]))
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(waves.WaveError, match="bytes of values"):
        waves.load_raw(path)


def test_reader_fails_on_a_text_table(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0\t0\n")
    with pytest.raises(waves.WaveError, match="not a binary table"):
        waves.load_raw(path)


def test_reader_fails_on_complex_data(tmp_path):
    path = write_raw(tmp_path / "ac.raw", table(a=[0] * 5))
    path.write_bytes(path.read_bytes().replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(waves.WaveError, match="only real"):
        waves.load_raw(path)


def test_reader_fails_on_a_wrong_variable_count(tmp_path):
    path = write_raw(tmp_path / "count.raw", table(a=[0] * 5, b=[1] * 5))
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 3", b"No. Variables: 4"))
    with pytest.raises(waves.WaveError):
        waves.load_raw(path)


def test_reader_fails_on_a_value_that_is_not_finite(tmp_path):
    path = write_raw(tmp_path / "nan.raw", table(a=[0, np.nan, 0, 0, 0]))
    with pytest.raises(waves.WaveError, match="not finite"):
        waves.load_raw(path)


def test_reader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(waves.WaveError, match="no such table"):
        waves.load_raw(tmp_path / "absent.raw")


def test_folder_figures_on_an_operating_point(tmp_path, capsys):
    # the standby bench writes one point with no time, and every node of the deck
    shutil.copy(CASES / "devices_small.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "devices_small_cells.sp", tmp_path / "devices_small_cells.sp")
    nets = {net for terminals in EXPECTED.values() for net in terminals} - {"0"}
    point = {f"v({net})": [1.8 if net in ("vdd", "vpwr_global", "xtop.mid") else 0.0] for net in nets}
    point |= {"v(m.xtop.x1.x0.msky130_fd_pr__pfet_01v8_hvt#body)": [1.8], "i(vdd)": [-1e-9]}
    write_raw(tmp_path / "standby_nodes.raw", point, "Operating Point")
    assert devices.main([str(tmp_path), "standby_nodes.raw"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["device_voltage_v"]) == pytest.approx(1.8)


def test_a_cell_written_twice_alike_is_read_once(tmp_path):
    cell = ".subckt pair a b\nX1 a b a 0 sky130_fd_pr__nfet_01v8\n.ends\n"
    devices_found = devices.deck_devices(deck(tmp_path, cell + cell + "X1 n1 n2 pair"))
    assert [device.name for device in devices_found] == ["x1.x1"]


def test_a_cell_written_twice_differently_fails(tmp_path):
    body = (".subckt pair a b\nX1 a b a 0 sky130_fd_pr__nfet_01v8\n.ends\n"
            ".subckt pair a b\nX1 b a b 0 sky130_fd_pr__nfet_01v8\n.ends\nX1 n1 n2 pair")
    with pytest.raises(devices.NetlistError, match="defined twice, differently"):
        devices.deck_devices(deck(tmp_path, body))
