import pytest

from plumwell import stimulus


def test_checkerboard_and_inverse():
    assert stimulus.pattern(0) == 0x5555
    assert stimulus.pattern(1) == 0xAAAA
    assert stimulus.pattern(0, inverse=True) == 0xAAAA
    assert stimulus.pattern(7, inverse=True) == 0x5555


def test_function_sequence_reads_every_word_twice():
    reads = stimulus.expected_reads(stimulus.SEQUENCES["function"])
    assert len(reads) == 35
    assert sorted({address for _, address, _ in reads}) == list(range(16))
    first, second = reads[:16], reads[-16:]
    assert all(data == stimulus.pattern(address) for _, address, data in first)
    assert all(data == stimulus.pattern(address, True) for _, address, data in second)


def test_function_sequence_repeats_one_word_back_to_back():
    accesses = stimulus.SEQUENCES["function"]
    pairs = [(first.kind, second.kind) for first, second in zip(accesses, accesses[1:])
             if first.address == second.address]
    assert {("read", "read"), ("read", "write"), ("write", "read")} <= set(pairs)
    # the word written between its reads returns the new data
    reads = {index: data for index, address, data in stimulus.expected_reads(accesses) if address == stimulus.REPEATED_WORD}
    assert sorted(set(reads.values())) == sorted({stimulus.pattern(7), stimulus.pattern(7, True)})


def test_idle_sequence_returns_cen_and_wen_high():
    accesses, clocking = stimulus.SEQUENCES["idle"], stimulus.CLOCKINGS["idle"]
    lines = stimulus.pwl_sources(accesses, clocking, settle=True)
    ends = {}
    for pin in ("VCEN", "VWEN"):
        [line] = [line for line in lines if line.startswith(pin)]
        words = line[line.index("(") + 1:line.index(")")].split()
        assert words[-1] == "{vdd}"
        ends[pin] = float(words[-2])
    # the sequence ends on a read, so only CEN moves at the edge that would follow it
    assert ends["VCEN"] == pytest.approx(clocking.edge(len(accesses)) - clocking.setup + stimulus.EDGE)
    assert ends["VWEN"] < clocking.edge(len(accesses) - 1)
    [cen] = [line for line in stimulus.pwl_sources(accesses, clocking) if line.startswith("VCEN")]
    assert cen[cen.index("(") + 1:cen.index(")")].split()[-1] == "0"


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
