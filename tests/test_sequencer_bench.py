import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sequencer_bench.sh"

SILENT_RESET_TEST = """`timescale 1ns/1ps
module plumwell_sequencer_reset_tb;
  initial #1 $finish;
endmodule
"""


def copy_project(target, with_model=True):
    for folder in ["rtl", "tb", "scripts"] + (["model"] if with_model else []):
        shutil.copytree(ROOT / folder, target / folder)
    return target


def run(project, bench):
    return subprocess.run([str(project / "scripts" / "sequencer_bench.sh"), bench, str(project / "out")],
                          cwd=project, capture_output=True, text=True)


def test_an_unknown_bench_is_refused(tmp_path):
    result = run(copy_project(tmp_path), "nothing")
    assert result.returncode != 0 and result.stdout == ""


def test_a_missing_core_model_fails_before_any_figure(tmp_path):
    project = copy_project(tmp_path, with_model=False)
    if (project / "model").exists():
        shutil.rmtree(project / "model")
    result = run(project, "bench")
    assert result.returncode != 0
    assert "plumwell_core.sv is missing" in result.stderr
    assert "failures" not in result.stdout


def test_a_testbench_that_prints_no_figure_fails(tmp_path):
    project = copy_project(tmp_path)
    (project / "tb" / "plumwell_sequencer_reset_tb.sv").write_text(SILENT_RESET_TEST)
    result = run(project, "reset")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
