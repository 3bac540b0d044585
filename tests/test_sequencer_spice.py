import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sequencer_spice", ROOT / "scripts/sequencer_spice.py")
sequencer_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer_spice)

RTL = "module top (input logic A, output logic Y);"
PORTS = {"sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
         "sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def _netlist(nand_b):
    cells = {"tie": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [3]}},
             "gate": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "B": nand_b, "Y": [4]}}}
    return {"modules": {"top": {"ports": {"A": {"bits": [2]}, "Y": {"bits": [4]}}, "cells": cells,
                                "netnames": {"A": {"bits": [2]}, "high": {"bits": [3]}, "Y": {"bits": [4]}}}}}


def test_unused_tie_output_is_left_open():
    text = sequencer_spice.to_spice(_netlist([3]), PORTS, "top", RTL)
    lines = text.splitlines()
    assert "X1 VSS VSS VDD VDD high open_1_LO sky130_fd_sc_hd__conb_1" in lines
    assert "X0 A high VSS VSS VDD VDD Y sky130_fd_sc_hd__nand2_1" in lines


def test_open_logic_input_fails():
    with pytest.raises(SystemExit):
        sequencer_spice.to_spice(_netlist([]), PORTS, "top", RTL)
