import pytest

from plumwell import waves

GOOD = """ time v(xmacro.wl0) i(vvdd) q_3
 0.0 0.0 -1e-6 0
 1e-9 0.9 -2e-6 1.8
 2e-9 1.8 -3e-6 1.8
"""


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_reads_short_names(tmp_path):
    table = waves.load(write(tmp_path, GOOD))
    assert list(table) == ["time", "wl0", "i(vvdd)", "q_3"]
    assert waves.value_at(table["time"], table["wl0"], 0.5e-9) == pytest.approx(0.45)


def test_missing_file(tmp_path):
    with pytest.raises(waves.WaveError, match="no such"):
        waves.load(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0 0\n",
    " time v(a)\n 0 0\n 1e-9 x\n 2e-9 1\n",
    " time v(a)\n 0 0\n 1e-9 1 2\n 2e-9 1\n",
    " time v(a)\n 0 0\n 0 1\n 2e-9 1\n",
    " v(a) time\n 0 0\n 1e-9 1\n 2e-9 1\n",
    " time v(x.a) v(y.a)\n 0 0 0\n 1e-9 1 1\n 2e-9 1 1\n",
    " time v(a)\n 0 0\n 1e-9 nan\n 2e-9 1\n",
])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(waves.WaveError):
        waves.load(write(tmp_path, text))


def test_value_outside_the_run_fails(tmp_path):
    table = waves.load(write(tmp_path, GOOD))
    with pytest.raises(waves.WaveError):
        waves.value_at(table["time"], table["wl0"], 3e-9)
