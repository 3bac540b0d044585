import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("vrbb_sweep", Path(__file__).parents[1] / "scripts" / "vrbb_sweep.py")
vrbb_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vrbb_sweep)

PRINTED = """standby ff temp=105 vdd=1.62 vrbb=-0.3: leakage_ratio=0.5783, biased_nw=23.296
standby ff temp=105 vdd=1.98 vrbb=-0.3: leakage_ratio=0.54656, biased_nw=35.085
row standby_leakage_ratio, met on the schematic: 0.578297 (at most 0.6) at ff temp=105 vdd=1.62
"""


def test_each_supply_keeps_its_own_figures():
    results = vrbb_sweep.parse(PRINTED, "standby")
    assert results == {"temp=105 vdd=1.62": {"leakage_ratio": 0.5783, "biased_nw": 23.296},
                       "temp=105 vdd=1.98": {"leakage_ratio": 0.54656, "biased_nw": 35.085}}


def test_other_benches_and_rows_are_not_read():
    assert vrbb_sweep.parse(PRINTED, "access") == {}


def test_a_failed_run_is_listed_with_its_reason():
    runs = [("standby", "ss", -0.4, 1, "standby ss temp=105 vdd=1.98: the post of bench standby exited with 1: lost")]
    text = vrbb_sweep.table(runs)
    assert "| ss | temp=105 vdd=1.98 | -0.40 | failed:" in text and "exited with 1" in text


def test_a_run_that_printed_nothing_is_listed_as_failed():
    text = vrbb_sweep.table([("access", "tt", -0.1, 2, "SIGNOFF ERROR: cannot read")])
    assert "| tt | | -0.10 | failed:" in text
