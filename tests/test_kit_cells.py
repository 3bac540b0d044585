import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")


def _config():
    return tomllib.loads((ROOT / "signoff/plumwell.toml").read_text())


def _sequencer_cells():
    return set(KIT_CELL.findall((ROOT / "spice/plumwell_sequencer.sp").read_text()))


def test_sequencer_uses_kit_cells():
    assert len(_sequencer_cells()) > 10


def test_every_sequencer_cell_is_simulated_extracted():
    entries = {cell["name"]: cell for cell in _config().get("cell", [])}
    for name in sorted(_sequencer_cells()):
        assert name in entries, f"{name} has no [[cell]] entry, so the benches would simulate its plain netlist"
        assert entries[name].get("parasitics") == "c", name
        assert entries[name].get("schematic") == "", name


def test_no_stale_kit_cell_entry():
    kit_entries = {cell["name"] for cell in _config().get("cell", []) if KIT_CELL.fullmatch(cell["name"])}
    assert kit_entries == _sequencer_cells()


def test_model_bench_takes_the_extracted_cells():
    bench = next(bench for bench in _config()["bench"] if bench["name"] == "model")
    assert _sequencer_cells() <= set(bench["cell"])
