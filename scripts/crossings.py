#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the specification's ranges and writes one table."""

import argparse
import concurrent.futures
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from plumwell.figures import FigureError, read, revision as revision_of, rewritten_deck  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# R and C of the sign-off corner that has the same transistors
SIGNOFF_RC = {"ss": "high", "ff": "low"}


def _reverse_rail():
    """VRBB as the benches set it, so that the wells' standby level is judged against the rail in use."""
    text = (ROOT / "benches/common/rails.sp").read_text()
    match = re.search(r"\bvrbb=(-?[0-9.]+)", text)
    if not match:
        raise SystemExit("crossings: benches/common/rails.sp sets no vrbb")
    return float(match.group(1))


VRBB = _reverse_rail()


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float
    rc: str
    about: str


CROSSINGS = [
    Crossing("ss_cold_low", "ss", -40, 1.62, "high", "slow and cold, low supply; the sign-off ss corner"),
    Crossing("ss_cold_high", "ss", -40, 1.98, "high", "slow and cold, high supply"),
    Crossing("ff_hot_low", "ff", 105, 1.62, "low", "fast and hot, low supply"),
    Crossing("ff_rc_high", "ff", 105, 1.98, "high", "fast transistors against high R and C"),
    Crossing("ss_rc_low", "ss", -40, 1.62, "low", "slow transistors against low R and C"),
]


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    figures: tuple
    deck: str = ""       # a block deck; none for a sign-off bench run through signoff sim


BENCHES = [
    Bench("hold", ("snm_mv",)),
    Bench("read", ("snm_mv",)),
    Bench("rowctl_access", ("wake_pwd_ns", "wake_pwa_ns", "release_pwd_ns", "release_pwa_ns"),
          "benches/blocks/rowctl_access.sp"),
    Bench("rowctl_standby", ("pwa_peak", "pwd_peak", "pwa_end", "pwd_end", "p_total_pw"),
          "benches/blocks/rowctl_standby.sp"),
    Bench("decoder_timing", ("predecode_ns", "rs_rise_ns", "rs_fall_ns", "wl_delay_ns", "wl_rise_ns", "wl_fall_ns",
                             "idle_wl_share"), "benches/blocks/decoder_timing.sp"),
    Bench("column_timing", ("write_bl_ns", "write_blb_ns", "precharge_bl_ns", "precharge_blb_ns",
                            "cell_q_after_write0_v", "cell_q_after_write1_v", "cell_write0_ns", "cell_write1_ns"),
          "benches/blocks/column_timing.sp"),
    Bench("sense_timing", ("resolve_q1_ns", "resolve_q0_ns", "resolve_q1_second_ns", "q_held_high_v",
                           "q_held_low_v", "q_end_high_v"), "benches/blocks/sense_timing.sp"),
    Bench("sense_offset", ("offset_sigma_mv", "offset_worst_mv"), "benches/blocks/sense_offset.sp"),
    Bench("sequencer_timing", ("clk_to_dec_en_ns", "dec_en_to_wl_en_ns", "we_after_pch_n_ns", "pch_n_after_we_ns",
                               "wl_en_to_dec_en_fall_ns", "wl_en_to_pch_n_fall_ns", "open_after_dec_en_ns",
                               "aq0_before_dec_en_ns", "latch_open_share", "sae_in_writes_share", "clk_to_sae_ns",
                               "sae_width_ns"), "benches/blocks/sequencer_timing.sp"),
]


@dataclasses.dataclass(frozen=True)
class Row:
    block: str
    label: str
    figure: str          # BENCH.NAME, or a name in DERIVED
    low: object = None   # a number, or a Share of the supply
    high: object = None
    source: str = ""
    budget: bool = False     # a budget line or a block target: over is shown, the total it feeds is judged
    only: tuple = ()         # judged at these crossings only, printed elsewhere


@dataclasses.dataclass(frozen=True)
class Share:
    """A limit given as a share of the crossing's supply."""
    fraction: float

    def at(self, crossing):
        return self.fraction * crossing.vdd

    def __str__(self):
        return f"{self.fraction:g} x VDD"


# sums of block figures at one crossing, each an estimate of a step of the access sequence
DERIVED = {
    "wake_margin_driver_ns": lambda f: (f["sequencer_timing.dec_en_to_wl_en_ns"] + f["decoder_timing.wl_delay_ns"]
                                        - f["decoder_timing.rs_rise_ns"] - f["rowctl_access.wake_pwd_ns"]),
    "wake_margin_access_ns": lambda f: (f["sequencer_timing.dec_en_to_wl_en_ns"] + f["decoder_timing.wl_delay_ns"]
                                        - f["decoder_timing.rs_rise_ns"] - f["rowctl_access.wake_pwa_ns"]),
    "release_margin_ns": lambda f: (f["sequencer_timing.wl_en_to_dec_en_fall_ns"] + f["decoder_timing.rs_fall_ns"]
                                    - f["decoder_timing.wl_fall_ns"]),
    "precharge_margin_ns": lambda f: (f["sequencer_timing.wl_en_to_pch_n_fall_ns"]
                                      - f["decoder_timing.wl_fall_ns"]),
    "address_margin_ns": lambda f: (f["sequencer_timing.aq0_before_dec_en_ns"] - f["decoder_timing.predecode_ns"]),
    "read_access_q1_ns": lambda f: f["sequencer_timing.clk_to_sae_ns"] + f["sense_timing.resolve_q1_ns"],
    "read_access_q0_ns": lambda f: f["sequencer_timing.clk_to_sae_ns"] + f["sense_timing.resolve_q0_ns"],
    "sense_window_q1_ns": lambda f: f["sequencer_timing.sae_width_ns"] - f["sense_timing.resolve_q1_ns"],
    "sense_window_q0_ns": lambda f: f["sequencer_timing.sae_width_ns"] - f["sense_timing.resolve_q0_ns"],
}

ROWS = [
    Row("bitcell", "hold SNM, nominal cell (mV)", "hold.snm_mv", low=300, source="hold_snm (its mean less 3 sigma)"),
    Row("bitcell", "read SNM, nominal cell (mV)", "read.snm_mv", low=100, source="read_snm (its mean less 3 sigma)"),

    Row("row controller", "wake, driver well (ns)", "rowctl_access.wake_pwd_ns", high=1.6, source="row_wake"),
    Row("row controller", "wake, access well (ns)", "rowctl_access.wake_pwa_ns", high=1.6, source="row_wake"),
    Row("row controller", "release, driver well (ns)", "rowctl_access.release_pwd_ns"),
    Row("row controller", "release, access well (ns)", "rowctl_access.release_pwa_ns"),
    Row("row controller", "power-up peak, access well (V)", "rowctl_standby.pwa_peak", high=0.4,
        source="no junction forward biased beyond 0.4 V during power-up"),
    Row("row controller", "power-up peak, driver well (V)", "rowctl_standby.pwd_peak", high=0.4,
        source="no junction forward biased beyond 0.4 V during power-up"),
    Row("row controller", "access well after power-up (V)", "rowctl_standby.pwa_end", low=VRBB - 0.03, high=VRBB + 0.03,
        source="startup (VRBB within 30 mV)"),
    Row("row controller", "driver well after power-up (V)", "rowctl_standby.pwd_end", low=VRBB - 0.03, high=VRBB + 0.03,
        source="startup (VRBB within 30 mV)"),
    Row("row controller", "standby power (pW)", "rowctl_standby.p_total_pw", high=125, budget=True,
        only=("ff_hot_low",), source="5% of a baseline row, given at ff, 105 C, 1.62 V"),

    Row("decoder", "predecode from AQ (ns)", "decoder_timing.predecode_ns"),
    Row("decoder", "DEC_EN to RS (ns)", "decoder_timing.rs_rise_ns", high=0.3, budget=True,
        source="read budget, decoder to RS"),
    Row("decoder", "DEC_EN fall to RS fall (ns)", "decoder_timing.rs_fall_ns"),
    Row("decoder", "WL_EN to WL at 10% (ns)", "decoder_timing.wl_delay_ns"),
    Row("decoder", "WL 10 to 90% (ns)", "decoder_timing.wl_rise_ns", high=0.3, budget=True, source="block target"),
    Row("decoder", "WL_EN fall to WL below 10% (ns)", "decoder_timing.wl_fall_ns"),
    Row("decoder", "idle word line peak (share of VDD)", "decoder_timing.idle_wl_share", high=0.1,
        source="no idle word line above 10%"),

    Row("column", "write driver, BL below 0.1 V (ns)", "column_timing.write_bl_ns", high=0.5, budget=True,
        source="block target"),
    Row("column", "write driver, BLB below 0.1 V (ns)", "column_timing.write_blb_ns", high=0.5, budget=True,
        source="block target"),
    Row("column", "precharge, BL (ns)", "column_timing.precharge_bl_ns", high=1.5, budget=True,
        source="block target"),
    Row("column", "precharge, BLB (ns)", "column_timing.precharge_blb_ns", high=1.5, budget=True,
        source="block target"),
    Row("column", "cell Q after writing 0 (V)", "column_timing.cell_q_after_write0_v", high=Share(0.1),
        source="written, 10% of VDD"),
    Row("column", "cell Q after writing 1 (V)", "column_timing.cell_q_after_write1_v", low=Share(0.9),
        source="written, 90% of VDD"),
    Row("column", "write 0, WL to 90% (ns)", "column_timing.cell_write0_ns", high=3.0, source="write_time"),
    Row("column", "write 1, WL to 90% (ns)", "column_timing.cell_write1_ns", high=3.0, source="write_time"),

    Row("sense amplifier", "150 mV to Q rising (ns)", "sense_timing.resolve_q1_ns", high=0.6, budget=True,
        source="block target"),
    Row("sense amplifier", "150 mV to Q falling (ns)", "sense_timing.resolve_q0_ns", high=0.6, budget=True,
        source="block target"),
    Row("sense amplifier", "150 mV to Q rising again (ns)", "sense_timing.resolve_q1_second_ns", high=0.6,
        budget=True, source="block target"),
    Row("sense amplifier", "Q held high (V)", "sense_timing.q_held_high_v", low=Share(0.9), source="Q held"),
    Row("sense amplifier", "Q held low (V)", "sense_timing.q_held_low_v", high=Share(0.1), source="Q held"),
    Row("sense amplifier", "Q held high at the end (V)", "sense_timing.q_end_high_v", low=Share(0.9),
        source="Q held"),
    Row("sense amplifier", "offset sigma, 30 samples (mV)", "sense_offset.offset_sigma_mv", high=15, budget=True,
        source="block target"),
    Row("sense amplifier", "offset, worst of 30 (mV)", "sense_offset.offset_worst_mv"),

    Row("sequencer", "CLK to DEC_EN (ns)", "sequencer_timing.clk_to_dec_en_ns", high=0.45, budget=True,
        source="read budget, clock gate and buffer"),
    Row("sequencer", "DEC_EN to WL_EN (ns)", "sequencer_timing.dec_en_to_wl_en_ns"),
    Row("sequencer", "PCH_N up to WE up (ns)", "sequencer_timing.we_after_pch_n_ns", low=0,
        source="write drivers never on with precharge"),
    Row("sequencer", "WE down to PCH_N down (ns)", "sequencer_timing.pch_n_after_we_ns", low=0,
        source="write drivers never on with precharge"),
    Row("sequencer", "WL_EN fall to DEC_EN fall (ns)", "sequencer_timing.wl_en_to_dec_en_fall_ns"),
    Row("sequencer", "DEC_EN fall to latches open (ns)", "sequencer_timing.open_after_dec_en_ns", low=0,
        source="latches closed until DEC_EN falls"),
    Row("sequencer", "latch gate peak (share of VDD)", "sequencer_timing.latch_open_share", low=0.9,
        source="latches open fully"),
    Row("sequencer", "SAE in writes (share of VDD)", "sequencer_timing.sae_in_writes_share", high=0.1,
        source="no SAE in a write"),
    Row("sequencer", "CLK to SAE (ns)", "sequencer_timing.clk_to_sae_ns"),

    Row("access sequence", "wells to WL 10%, driver well (ns)", "wake_margin_driver_ns", low=0,
        source="wells settled before WL reaches 10%"),
    Row("access sequence", "wells to WL 10%, access well (ns)", "wake_margin_access_ns", low=0,
        source="wells settled before WL reaches 10%"),
    Row("access sequence", "WL below 10% to RS fall (ns)", "release_margin_ns", low=0,
        source="WL below 10% before RS falls"),
    Row("access sequence", "WL below 10% to PCH_N fall (ns)", "precharge_margin_ns", low=0,
        source="WL below 10% before precharge"),
    Row("access sequence", "predecode settled to DEC_EN (ns)", "address_margin_ns", low=0,
        source="address settled before DEC_EN"),
    Row("access sequence", "read access, Q rising (ns)", "read_access_q1_ns", high=5.0,
        source="read_access, 150 mV split assumed"),
    Row("access sequence", "read access, Q falling (ns)", "read_access_q0_ns", high=5.0,
        source="read_access, 150 mV split assumed"),
    Row("access sequence", "SAE high after Q rising (ns)", "sense_window_q1_ns", low=0,
        source="Q resolved before SAE falls"),
    Row("access sequence", "SAE high after Q falling (ns)", "sense_window_q0_ns", low=0,
        source="Q resolved before SAE falls"),
]


def model_header(crossing, mismatch):
    """The kit's .lib sections pair corner transistors with nominal R and C only, so the header is made of the
    same files as those sections, with the crossing's R and C."""
    rc = crossing.rc
    lines = [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{crossing.process}.spice", f"continuous/parameters_res_{rc}.spice",
             f"continuous/parameters_cap_{rc}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{crossing.process}.spice", f"corners/{crossing.process}/specialized_cells.spice",
              f"rescap/res_{rc}__cap_{rc}.spice", f"rescap/res_{rc}__cap_{rc}__lin.spice"]
    for name in files:
        path = KIT / name
        if not path.is_file():
            raise FileNotFoundError(f"the kit has no {path}")
        lines.append(f".include {path}")
    return "\n".join(lines)


def crossing_deck(deck, crossing):
    """The block deck with the crossing's models, temperature and supply, and its includes made absolute."""
    return rewritten_deck(deck, [
        (r"^\.lib\s+\S*sky130\.lib\.spice\s+(\w+)\s*$",
         lambda match: model_header(crossing, match.group(1).endswith("_mm"))),
        (r"^\.temp\s+\S+\s*$", lambda match: f".temp {crossing.temp}"),
        (r"^\.param\s+vdd=\S+\s*$", lambda match: f".param vdd={crossing.vdd}"),
    ])


def run(bench, crossing, out):
    """Figures of one bench at one crossing; raises on a run that failed or printed too little."""
    folder = out / crossing.name / bench.name
    folder.mkdir(parents=True, exist_ok=True)
    if bench.deck:
        (folder / "run.sp").write_text(crossing_deck(ROOT / bench.deck, crossing))
        (folder / ".spiceinit").write_text(SPICEINIT)
        command = ["ngspice", "-b", "run.sp"]
    else:
        command = ["signoff", "sim", str(ROOT / "signoff/plumwell.toml"), bench.name, "--corner", crossing.process,
                   "--samples", "0", "--at", f"temp={crossing.temp}", "--at", f"vdd={crossing.vdd}",
                   "--out", str(folder / "signoff"), "-j", "1"]
    log = folder / "run.log"
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder if bench.deck else ROOT, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FigureError(f"{' '.join(command[:2])} exited with {result.returncode}, see {log}")

    # signoff sim leaves the figures of its post in the run folder that it made
    if not bench.deck:
        posts = sorted((folder / "signoff/spec" / bench.name).glob("*/post.log"))
        if len(posts) != 1:
            raise FigureError(f"{len(posts)} post logs from signoff sim, not one")
        log = posts[0]
    return read(log.read_text(errors="replace"), bench.figures)


def limit_value(limit, crossing):
    return limit.at(crossing) if isinstance(limit, Share) else limit


def judge(row, value, crossing):
    """pass, miss, over (a budget line exceeded) or info."""
    low, high = limit_value(row.low, crossing), limit_value(row.high, crossing)
    if (low is None and high is None) or (row.only and crossing.name not in row.only):
        return "info"
    inside = (low is None or value >= low) and (high is None or value <= high)
    return "pass" if inside else "over" if row.budget else "miss"


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    if row.low is not None:
        return f">= {row.low}" if isinstance(row.low, Share) else f">= {row.low:g}"
    if row.high is not None:
        return f"<= {row.high}" if isinstance(row.high, Share) else f"<= {row.high:g}"
    return ""


def table(figures, failures, revision):
    lines = ["# Crossing runs", "",
             f"Each block's shortest bench at each crossing, on the schematic, nominal devices except the offset "
             f"deck's fixed-seed mismatch. Commit {revision}, `make crossings`.", "",
             "| Crossing | Transistors | Temperature | Supply | R and C | Crosses |", "|---|---|---|---|---|---|"]
    lines += [f"| {c.name} | {c.process} | {c.temp:g} C | {c.vdd:g} V | {c.rc} | {c.about} |" for c in CROSSINGS]
    lines += ["", "| Block | Figure | Limit | Serves | " + " | ".join(c.name for c in CROSSINGS) + " |",
              "|---|---|---|---|" + "---|" * len(CROSSINGS)]
    verdicts = []
    for row in ROWS:
        cells = []
        for crossing in CROSSINGS:
            value = figures[crossing.name].get(row.figure)
            if value is None:
                cells.append("no figure")
                verdicts.append("no figure")
                continue
            verdict = judge(row, value, crossing)
            verdicts.append(verdict)
            text = f"{value:.4g}"
            cells.append({"pass": text, "info": f"({text})", "over": f"{text} over", "miss": f"**{text} miss**"}[verdict])
        lines.append(f"| {row.block} | {row.label} | {limit_text(row)} | {row.source} | " + " | ".join(cells) + " |")
    lines += ["", "A figure in parentheses has no limit at that crossing. 'over' marks a budget line or block target "
              "exceeded, whose total is judged in its own row. The access sequence rows add block figures of the "
              "same crossing, so they are estimates."]
    mixed = [c.name for c in CROSSINGS if SIGNOFF_RC[c.process] != c.rc]
    if mixed:
        lines += ["", f"The bitcell benches ran through `signoff sim` at the sign-off corner of the same transistors, "
                      f"so at {', '.join(mixed)} they kept that corner's R and C. They hold no kit resistor or "
                      f"capacitor."]
    if failures:
        lines += ["", "Runs that gave no figure:", ""]
        lines += [f"- {name}: {reason}" for name, reason in sorted(failures.items())]
    return "\n".join(lines) + "\n", verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/crossings")
    parser.add_argument("--table", type=Path, default=ROOT / "build/crossings.md")
    parser.add_argument("--runs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    revision = revision_of(ROOT)

    figures = {crossing.name: {} for crossing in CROSSINGS}
    failures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.runs) as pool:
        jobs = {pool.submit(run, bench, crossing, args.out): (bench, crossing)
                for crossing in CROSSINGS for bench in BENCHES}
        for job in concurrent.futures.as_completed(jobs):
            bench, crossing = jobs[job]
            try:
                found = job.result()
            except (FigureError, ValueError, OSError) as error:
                failures[f"{bench.name} at {crossing.name}"] = str(error)
                print(f"crossings: {bench.name} at {crossing.name}: {error}", file=sys.stderr)
                continue
            figures[crossing.name] |= {f"{bench.name}.{name}": value for name, value in found.items()}
            print(f"crossings: {bench.name} at {crossing.name} done", file=sys.stderr)

    for crossing in CROSSINGS:
        for name, derive in DERIVED.items():
            try:
                figures[crossing.name][name] = derive(figures[crossing.name])
            except KeyError:
                pass

    text, verdicts = table(figures, failures, revision)
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(text)
    print(text)
    missed = sum(verdict in ("miss", "no figure") for verdict in verdicts)
    if missed:
        print(f"crossings: {missed} figures missed or not made, see {args.table}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
