import pytest

from plumwell import stimulus


def test_checkerboard_and_inverse():
    assert stimulus.pattern(0) == 0x5555
    assert stimulus.pattern(1) == 0xAAAA
    assert stimulus.pattern(0, inverse=True) == 0xAAAA
    assert stimulus.pattern(7, inverse=True) == 0x5555


def test_function_sequence_reads_every_word_twice():
    reads = stimulus.expected_reads(stimulus.SEQUENCES["function"])
    assert len(reads) == 32
    assert sorted({address for _, address, _ in reads}) == list(range(16))
    first, second = reads[:16], reads[16:]
    assert all(data == stimulus.pattern(address) for _, address, data in first)
    assert all(data == stimulus.pattern(address, True) for _, address, data in second)


def test_read_before_write_is_refused():
    with pytest.raises(ValueError):
        stimulus.expected_reads([stimulus.Access("read", 2)])


def test_inputs_change_before_the_edge_they_serve():
    clocking = stimulus.Clocking(10e-9, 4.5e-9, 2.5e-9)
    accesses = [stimulus.Access("write", 1, 0), stimulus.Access("read", 1)]
    [line] = [line for line in stimulus.pwl_sources(accesses, clocking) if line.startswith("VWEN")]
    words = line[line.index("(") + 1:line.index(")")].split()
    corners = list(zip(words[::2], words[1::2]))
    # WEN falls before the first edge and rises before the second
    assert corners[1] == ("9e-09", "{vdd}") and corners[2] == ("9.1e-09", "0")
    assert corners[3] == ("1.6e-08", "0") and corners[4] == ("1.61e-08", "{vdd}")


def test_clock_high_and_low_times():
    clocking = stimulus.CLOCKINGS["function"]
    assert clocking.high == pytest.approx(4.5e-9) and clocking.low == pytest.approx(2.5e-9)
    assert clocking.edge(2) - clocking.edge(1) == pytest.approx(7e-9)
