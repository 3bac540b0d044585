"""Access sequences for the macro benches, typed out as PWL sources, and the data that each read must return."""

import argparse
import dataclasses
import sys
from pathlib import Path

WORDS = 16
BITS = 16
CHECKERBOARD = 0x5555
# Every pin is driven through this, standing for the driving standard cell of the host.
SOURCE_OHMS = 500
EDGE = 100e-12


@dataclasses.dataclass(frozen=True)
class Access:
    kind: str          # read or write
    address: int
    data: int = 0


@dataclasses.dataclass(frozen=True)
class Clocking:
    first_edge: float  # first rising CLK edge, s
    high: float
    low: float
    setup: float = 1.0e-9    # inputs change this long before the rising edge

    @property
    def period(self):
        return self.high + self.low

    def edge(self, index):
        return self.first_edge + index * self.period


def pattern(word, inverse=False):
    """Checkerboard across rows and columns: even words 0x5555, odd words 0xAAAA."""
    value = CHECKERBOARD if word % 2 == 0 else CHECKERBOARD ^ 0xFFFF
    return value ^ 0xFFFF if inverse else value



# A word accessed back to back: read after read, write after read and read after write of one address, so that
# an access starts while its own row's wells are still returning from the one before.
REPEATED_WORD = 7


def _function_sequence():
    """Checkerboard and inverse written to and read from every word, with one word accessed back to back."""
    accesses = []
    for inverse in (False, True):
        accesses += [Access("write", word, pattern(word, inverse)) for word in range(WORDS)]
        accesses += [Access("read", word) for word in range(WORDS)]
        if not inverse:
            accesses += [Access("read", REPEATED_WORD), Access("read", REPEATED_WORD),
                         Access("write", REPEATED_WORD, pattern(REPEATED_WORD, True)), Access("read", REPEATED_WORD)]
    return accesses


SEQUENCES = {
    "function": _function_sequence(),
    "function_safe": _function_sequence(),
    # two words of opposite data, so every Q bit toggles on the third and fourth reads
    "access": [Access("write", 3, 0x5555), Access("write", 12, 0xAAAA), Access("read", 3), Access("read", 12), Access("read", 3)],
    # a word flipped from one pattern to the other, then read back
    "write": [Access("write", 5, 0xAAAA), Access("write", 5, 0x5555), Access("read", 5)],
    # alternating read and write at the power clock
    "power": [Access("write", 0, 0x5555), Access("read", 0), Access("write", 9, 0xAAAA), Access("read", 9),
              Access("write", 6, 0x3C3C), Access("read", 6), Access("write", 15, 0xC3C3), Access("read", 15),
              Access("write", 2, 0x0FF0), Access("read", 2)],
    # every latch, the output latches and the data path given a state before the macro idles
    "idle": [Access("write", 3, 0x5555), Access("write", 12, 0xAAAA), Access("read", 3)],
}

# sequences after which CEN and WEN return high and CLK stays low, with the address and data held
IDLE_AFTER = {"idle"}

CLOCKINGS = {
    # shortest CLK high and low that the pin table allows
    "function": Clocking(10e-9, 4.5e-9, 2.5e-9),
    # TRIM high adds a wake-up delay cell, and the pin table asks 5.5 ns of CLK high for it
    "function_safe": Clocking(10e-9, 5.5e-9, 2.5e-9),
    "access": Clocking(10e-9, 10e-9, 10e-9),
    "write": Clocking(10e-9, 10e-9, 10e-9),
    "power": Clocking(10e-9, 10e-9, 10e-9),
    "idle": Clocking(10e-9, 4.5e-9, 2.5e-9),
}


def expected_reads(accesses):
    """(access index, address, data) for every read, from the writes before it."""
    memory, found = {}, []
    for index, access in enumerate(accesses):
        if access.kind == "write":
            memory[access.address] = access.data
        elif access.address not in memory:
            raise ValueError(f"access {index} reads word {access.address} before any write to it")
        else:
            found.append((index, access.address, memory[access.address]))
    return found


def _levels(accesses, clocking, value_of, idle, settle=False):
    """(time, 0 or 1) corners of one input that changes setup before each rising edge; with settle, it
    returns to its idle level before the edge that would follow the last access."""
    points, level = [(0.0, idle)], idle
    targets = [(clocking.edge(index), value_of(access)) for index, access in enumerate(accesses)]
    if settle:
        targets.append((clocking.edge(len(accesses)), idle))
    for edge, new in targets:
        change = edge - clocking.setup
        if new != level:
            points += [(change, level), (change + EDGE, new)]
            level = new
    return points


def _clock(accesses, clocking):
    points = [(0.0, 0)]
    for index in range(len(accesses)):
        rise = clocking.edge(index)
        points += [(rise, 0), (rise + EDGE, 1), (rise + clocking.high, 1), (rise + clocking.high + EDGE, 0)]
    return points


def _source(name, points):
    corners = " ".join(f"{time:.6g} {{vdd}}" if level else f"{time:.6g} 0" for time, level in points)
    return [f"V{name} {name}_drive 0 PWL({corners})", f"R{name} {name}_drive {name} {SOURCE_OHMS}"]


def pwl_sources(accesses, clocking, reset_release=5e-9, settle=False):
    """SPICE text: every input of the macro, from PWL through the source impedance. With settle, CEN and WEN
    go back high after the last access."""
    lines = []
    lines += _source("CLK", _clock(accesses, clocking))
    lines += _source("RSTN", [(0.0, 0), (reset_release, 0), (reset_release + EDGE, 1)])
    lines += _source("CEN", _levels(accesses, clocking, lambda access: 0, 1, settle))
    lines += _source("WEN", _levels(accesses, clocking, lambda access: int(access.kind != "write"), 1, settle))
    for bit in range(4):
        lines += _source(f"A{bit}", _levels(accesses, clocking, lambda access, bit=bit: access.address >> bit & 1, 0))
    for bit in range(BITS):
        lines += _source(f"D{bit}", _levels(accesses, clocking, lambda access, bit=bit: access.data >> bit & 1, 0))
    return lines


def end_time(accesses, clocking):
    return clocking.edge(len(accesses))


def deck_text(name):
    accesses, clocking = SEQUENCES[name], CLOCKINGS[name]
    lines = [f"* Plumwell {name} sequence: generated by python/plumwell/stimulus.py; do not edit",
             f"* {len(accesses)} accesses, CLK high {clocking.high * 1e9:g} ns, low {clocking.low * 1e9:g} ns,"
             f" run to {end_time(accesses, clocking) * 1e9:g} ns"]
    return "\n".join(lines + pwl_sources(accesses, clocking, settle=name in IDLE_AFTER)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="where the stimulus files go")
    args = parser.parse_args(argv)
    for name in SEQUENCES:
        Path(args.folder, f"{name}.sp").write_text(deck_text(name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
