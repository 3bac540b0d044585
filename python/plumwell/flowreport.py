"""Figures of the sequencer's OpenROAD flow run: detailed-route violations and worst setup and hold slack."""

import json
import re
import sys
from pathlib import Path

STAGE = Path("sky130hd", "plumwell_sequencer", "base")
DERATES = (r"set_timing_derate\s+-early\s+0\.95", r"set_timing_derate\s+-late\s+1\.05")


class FlowReportError(Exception):
    pass


def _metrics(path, keys):
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from None
    values = []
    for key in keys:
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowReportError(f"{path} has no figure {key}")
        values.append(value)
    return values


def figures(work):
    """route_violations, setup_slack_ns and hold_slack_ns of the run in the folder work."""
    work = Path(work)
    logs, reports, results = (work / folder / STAGE for folder in ("logs", "reports", "results"))

    # the constraints as the last step read them: 5% derates and the 4.5 ns high phase
    sdc_path = results / "6_final.sdc"
    if not sdc_path.is_file():
        raise FlowReportError(f"{sdc_path} is missing")
    sdc = sdc_path.read_text()
    for pattern in DERATES:
        if not re.search(pattern, sdc):
            raise FlowReportError(f"{sdc_path} lacks '{pattern}'")
    if not re.search(r"create_clock\s+-name\s+CLK\s+-period\s+7\.0+\s+-waveform\s+\{0\.0+\s+4\.50*\}", sdc):
        raise FlowReportError(f"{sdc_path} does not define CLK at 7 ns with 4.5 ns high")

    (violations,) = _metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors"])
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowReportError(f"{drc_report} is missing")
    setup, hold = _metrics(logs / "6_report.json", ["finish__timing__setup__ws", "finish__timing__hold__ws"])

    # the final report's own line must agree with the metrics
    finish = reports / "6_finish.rpt"
    if not finish.is_file():
        raise FlowReportError(f"{finish} is missing")
    printed = re.search(r"^worst slack max\s+(-?[\d.]+)", finish.read_text(), re.M)
    if not printed:
        raise FlowReportError(f"{finish} has no 'worst slack max' line")
    if abs(float(printed[1]) - setup) > 0.006:
        raise FlowReportError(f"{finish} gives setup slack {printed[1]} ns, the metrics {setup:.3f} ns")

    return {"route_violations": int(violations), "setup_slack_ns": float(setup), "hold_slack_ns": float(hold)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m plumwell.flowreport RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0])
    except FlowReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
