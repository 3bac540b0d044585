"""The model bench: block decks at the corner, the model's fit, the model in Icarus and the transistor read access."""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from . import benchpost, snm, stimulus, timing
from .stimulus import Access, Clocking
from .waves import WaveError, load, value_at, vector

ROOT = Path(__file__).resolve().parents[2]
MODEL_SOURCES = [ROOT / "model/plumwell_model_bench.sv", ROOT / "model/plumwell_model.sv", ROOT / "model/plumwell_core.sv"]

# the access bench's read sequence, one read shorter: the last read toggles every Q bit
ACCESS_SEQUENCE = [Access("write", 3, 0x5555), Access("write", 12, 0xAAAA), Access("read", 3), Access("read", 12)]
ACCESS_CLOCKING = Clocking(10e-9, 10e-9, 10e-9)

# one drawn row: a write and a read of each pattern, so the second read toggles every Q bit, at the access
# bench's clocking
PATH_SEQUENCE = [Access("write", 0, 0x5555), Access("read", 0), Access("write", 0, 0xAAAA), Access("read", 0)]
PATH_CLOCKING = ACCESS_CLOCKING
PATH_COLUMNS_FULL = 2   # columns that carry the other 15 rows' cells
ROWS = 16

REVERSE_LEVELS = [0.0, -0.1, -0.2, -0.3, -0.4]
DRIVER_TOLERANCE = 0.03
ACCESS_MARGIN = 0.15
SENSE_THRESHOLD_MV = 50.0
SPLIT_LOW, SPLIT_HIGH = 0.3, 0.8
BOLTZMANN_EV = 8.617e-5
NGSPICE_TIMEOUT = 1800


class BenchError(RuntimeError):
    """A simulation or a fit that failed; the bench then exits non-zero."""


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    vfbb: float
    vrbb: float
    folder: Path
    header: Path
    netlist: Path
    rails_in_header: bool


def rail_levels(path=ROOT / "benches/common/rails.sp"):
    """VFBB and VRBB as the macro benches set them."""
    text = Path(path).read_text()
    levels = {}
    for name in ("vfbb", "vrbb"):
        found = re.search(rf"\b{name}\s*=\s*(-?[0-9.eE+-]+)", text)
        if not found:
            raise BenchError(f"{path}: no level for {name}")
        levels[name] = float(found.group(1))
    return levels


def corner_from_environment(environment=None):
    environment = os.environ if environment is None else environment
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
                                 "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environment.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    levels = rail_levels()
    at = {name: environment.get(f"SIGNOFF_{name.upper()}") for name in ("vfbb", "vrbb")}
    return Corner(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]),
                  float(at["vfbb"] or levels["vfbb"]), float(at["vrbb"] or levels["vrbb"]),
                  Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_HEADER"]),
                  Path(environment["SIGNOFF_NETLIST"]), bool(at["vfbb"] or at["vrbb"]))


# ngspice
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
SPICE_FAILURES = re.compile(r"timestep too small|singular matrix|no such vector|simulation\(s\) aborted|"
                            r"^error|fatal|could not find|unknown subckt|cannot open", re.IGNORECASE | re.MULTILINE)


def run_spice(folder, name, text):
    """One ngspice run in its own folder; its log must be clean and its exit status zero."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    (folder / f"{name}.sp").write_text(text)
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran longer than {NGSPICE_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failure = SPICE_FAILURES.search(log)
    if result.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {folder / (name + '.log')}")
    return log


ECHO = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def echoed(log, names):
    """The figures that a deck printed with echo, every one required and finite."""
    found = {}
    for name, value in ECHO.findall(log):
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("the deck printed no " + ", ".join(missing))
    if not all(math.isfinite(found[name]) for name in names):
        raise BenchError("a printed figure is not finite")
    return found


def _preamble(corner, title, rails=True):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    if rails and not corner.rails_in_header:
        lines.append(f".param vfbb={corner.vfbb} vrbb={corner.vrbb}")
    return lines


def _body(path):
    """A generated macro-level netlist without its includes, whose leaves signoff's netlist already holds."""
    return "\n".join(line for line in Path(path).read_text().splitlines() if not line.lower().startswith(".include"))


def _includes(path):
    """The files that a generated netlist includes, as paths from the project's root."""
    return [Path(os.path.normpath(path.parent / line.split()[1])) for line in Path(path).read_text().splitlines()
            if line.lower().startswith(".include")]


def _rail_capacitors():
    """The MIM capacitors on the rails, as the array places them."""
    return [line.replace(" VSS ", " 0 ") for line in Path(ROOT / "spice/plumwell_array.sp").read_text().splitlines()
            if re.match(r"XC[FR]BB\d+ ", line)]


def trim_taps(path=ROOT / "spice/plumwell_sequencer.sp"):
    """The two wake-up taps that the TRIM select chooses between, as nets of the sequencer netlist."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == "xu_trim_select":
            return words[1].lower(), words[2].lower()
    raise BenchError(f"{path}: no u_trim_select instance")


# block decks
def path_deck(corner):
    """Sequencer, decoder and one drawn row with its 16 columns and sense amplifiers, written and read twice."""
    bits = range(stimulus.BITS)
    bitlines = " ".join([f"BL{bit}" for bit in bits] + [f"BLB{bit}" for bit in bits])
    lines = _preamble(corner, "Plumwell model block: sequencer, decoder and one drawn row, a write and a read of each pattern")
    lines += [f".include {ROOT / 'build/plumwell_wells.sp'}",
              f".include {ROOT / 'spice/plumwell_sequencer.sp'}", ".option klu", "",
              "VDD VDD 0 {vdd}", "VDDL VDDL 0 {vdd}", "VFBB vfbb_source 0 {vfbb}", "RFBB vfbb_source VFBB 1k",
              "VRBB vrbb_source 0 {vrbb}", "RRBB vrbb_source VRBB 1k", "VTRIM trim_drive 0 0", "RTRIM trim_drive TRIM 500"]
    lines += _rail_capacitors()
    lines += stimulus.pwl_sources(PATH_SEQUENCE, PATH_CLOCKING)
    lines += ["",
              "XSEQ CLK RSTN CEN WEN TRIM A0 A1 A2 A3 " + " ".join(f"D{bit}" for bit in bits)
              + " DEC_EN WL_EN SAE_REQ PCH_N WE AQ0 AQ1 AQ2 AQ3 " + " ".join(f"DQ{bit}" for bit in bits) + " VDDL 0 plumwell_sequencer",
              "XREP WL_EN SAE_REQ SAE VDD 0 plumwell_replica", "CWSAE_REQ SAE_REQ 0 3f",
              "XDEC AQ0 AQ1 AQ2 AQ3 DEC_EN WL_EN " + " ".join(f"RS{row}" for row in range(ROWS)) + " "
              + " ".join(f"WL{row}" for row in range(ROWS)) + " VDD 0 plumwell_decoder",
              f"XROW0 {bitlines} WL0 RS0 PWAT0 PWDT0 PWA0 PWD0 VFBB VRBB VDD 0 plumwell_row",
              "XWELLA0 PWAT0 PWA0 VDD plumwell_wellload_pwa", "XWELLD0 PWDT0 PWD0 VDD plumwell_wellload_pwd",
              "XWELLR0 VRBB VDD plumwell_welljunction_vrbb"]
    for bit in bits:
        lines += [f"XCOL{bit} BL{bit} BLB{bit} PCH_N WE DQ{bit} VDD 0 plumwell_column",
                  f"XSA{bit} BL{bit} BLB{bit} SAE Q{bit} VDD 0 plumwell_sense", f"CQ{bit} Q{bit} 0 20f"]
    lines += ["* control wires across the columns"] + [f"CW{name} {name} 0 12f" for name in ("SAE", "PCH_N", "WE", "DEC_EN", "WL_EN")]
    lines += ["* the other rows' cells on the measured columns, wells at VRBB"]
    # the extracted row is flat (xcell0_q), the schematic row has cell instances (xcell0.q)
    joint = "_" if "xcell0_q" in Path(corner.netlist).read_text() else "."
    nodesets = [f"v(xrow0.xcell{bit}{joint}q)=0 v(xrow0.xcell{bit}{joint}qb)={{vdd}}" for bit in bits]
    for bit in range(PATH_COLUMNS_FULL):
        for row in range(1, ROWS):
            lines.append(f"XIDLE{bit}_{row} BL{bit} BLB{bit} 0 VRBB VRBB VDD 0 plumwell_bitcell")
            high, low = ("{vdd}", "0") if row % 2 else ("0", "{vdd}")
            nodesets.append(f"v(xidle{bit}_{row}.q)={high} v(xidle{bit}_{row}.qb)={low}")
    lines += [f".nodeset {entry}" for entry in nodesets]
    nodes = ["clk", "dec_en", "wl_en", "sae", "pch_n", "we", "rs0", "wl0", "pwa0", "pwd0", "vfbb", "vrbb", "vdd"]
    nodes += [f"{name}{bit}" for bit in range(PATH_COLUMNS_FULL) for name in ("bl", "blb", "q")]
    nodes += [f"xseq.{tap}" for tap in trim_taps()]
    end = stimulus.end_time(PATH_SEQUENCE, PATH_CLOCKING) + 6e-9
    vectors = " ".join(f"v({node})" for node in nodes)
    # The model is fitted from this deck and compared with the whole-macro deck below at the same step, so the
    # two agree whatever it is. They stay at 100 ps, a quarter of the time of the access bench's 25 ps, which
    # moves their delay chain by about 0.2 ns at ss, -40 C (design notes, access time step).
    lines += [".control", f"save {vectors}", f"tran 10p {end:.4g} 0 100p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata path.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def standby_deck(corner, levels):
    """Operating points: a cell reading, and at each reverse level a cell, a controller and one row's well junctions."""
    lines = _preamble(corner, "Plumwell model block: cell read current and standby currents against VRBB")
    lines += ["* read: bitlines at VDD, access well at VFBB, driver well at VSS, Q low",
              "XREAD blr blbr wlr pwar 0 vddr 0 plumwell_bitcell", "VBLR blr 0 {vdd}", "VBLBR blbr 0 {vdd}",
              "VWLR wlr 0 {vdd}", "VPWAR pwar 0 {vfbb}", "VDDR vddr 0 {vdd}", ".nodeset v(xread.q)=0 v(xread.qb)={vdd}"]
    for index, level in enumerate(levels):
        lines += [f"* standby at VRBB = {level} V",
                  f"XC{index} bl{index} blb{index} 0 pw{index} pw{index} vddc{index} vssc{index} plumwell_bitcell",
                  f"VBLC{index} bl{index} 0 {{vdd}}", f"VBLBC{index} blb{index} 0 {{vdd}}", f"VPWC{index} pw{index} 0 {level}",
                  f"VDDC{index} vddc{index} 0 {{vdd}}", f"VSSC{index} vssc{index} 0 0",
                  f".nodeset v(xc{index}.q)=0 v(xc{index}.qb)={{vdd}}",
                  f"XCTL{index} 0 pwat{index} pwdt{index} fbb{index} rbb{index} vddt{index} 0 plumwell_rowctl",
                  f"VDDT{index} vddt{index} 0 {{vdd}}", f"VFBBT{index} fbb{index} 0 {{vfbb}}", f"VRBBT{index} rbb{index} 0 {level}",
                  f"XWA{index} welltap{index} wella{index} dnw{index} plumwell_wellload_pwa",
                  f"XWD{index} welltap{index} welld{index} dnw{index} plumwell_wellload_pwd",
                  f"XWR{index} welltap{index} dnw{index} plumwell_welljunction_vrbb",
                  f"VWELL{index} welltap{index} 0 {level}", f"VDNW{index} dnw{index} 0 {{vdd}}"]
    lines.insert(3, f".include {ROOT / 'build/plumwell_wells.sp'}")
    # ngspice puts its gmin of 1 pS across every junction, which at 27 C carries more than the devices do
    lines.insert(4, ".option gmin=1e-15 abstol=1e-16")
    lines += [".control", "op", "let i_read = -i(vblr)", 'echo "i_cell_read = $&i_read"']
    for index, level in enumerate(levels):
        lines += [f"let p_cell{index} = -@vddc{index}[dc]*(i(vddc{index}) + i(vblc{index}) + i(vblbc{index})) - ({level})*i(vpwc{index})",
                  f"let i_well{index} = i(vpwc{index})",
                  f"let p_ctl{index} = -@vddt{index}[dc]*i(vddt{index}) - @vfbbt{index}[dc]*i(vfbbt{index}) - ({level})*i(vrbbt{index})",
                  f"let p_diode{index} = -@vdnw{index}[dc]*i(vdnw{index}) - ({level})*i(vwell{index})",
                  f"let q_cell{index} = v(xc{index}.q)",
                  *[f'echo "{name}{index} = $&{name}{index}"' for name in ("p_cell", "i_well", "p_ctl", "p_diode", "q_cell")]]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def butterfly_deck(corner, template, supply, forward, reverse):
    """benches/hold.sp or read.sp on the corner's leaves, at the given supply and rails."""
    text = _body(ROOT / "benches" / template)
    title, rest = text.split("\n", 1)
    rest = rest.replace("{vdd}", "{supply}").replace("{vfbb}", "{forward}").replace("{vrbb}", "{reverse}")
    lines = _preamble(corner, title, rails=False) + [f".param supply={supply} forward={forward} reverse={reverse}", rest]
    return "\n".join(lines) + "\n"


def access_deck(corner):
    """The whole macro as in the access bench, from signoff's leaves, reading CLK and Q."""
    folder = corner.folder / "access"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plumwell_array_body.sp").write_text(_body(ROOT / "spice/plumwell_array.sp") + "\n")
    (folder / "plumwell_macro_body.sp").write_text(_body(ROOT / "spice/plumwell_macro.sp") + "\n")
    lines = _preamble(corner, "Plumwell read access for the model: CLK at the pin to Q, whole macro")
    # the array's own includes (well loads, power-on node, word-line keepers) are not signoff's leaves
    lines += [f".include {path}" for path in _includes(ROOT / "spice/plumwell_array.sp")]
    lines += [f".include {ROOT / 'spice/plumwell_sequencer.sp'}", ".include plumwell_array_body.sp",
              ".include plumwell_macro_body.sp", ".option klu", f".include {ROOT / 'benches/common/macro_supplies.sp'}"]
    lines += stimulus.pwl_sources(ACCESS_SEQUENCE, ACCESS_CLOCKING)
    nodes = ["clk", "vdd"] + [f"q{bit}" for bit in range(stimulus.BITS)] + ["xmacro.sae", "xmacro.wl_en"]
    vectors = " ".join(f"v({node})" for node in nodes)
    end = stimulus.end_time(ACCESS_SEQUENCE, ACCESS_CLOCKING)
    lines += [".control", f"save {vectors}", f"tran 10p {end:.4g} 0 100p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata access.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# measurements
def path_figures(waves, vdd, clocking=PATH_CLOCKING, taps=None):
    """Step delays of the second read and the write before it, from CLK at the pin, in ns; taps names the
    last wake-up tap and the trim stage's output in the table."""
    time = waves["time"]
    half = vdd / 2

    def cross(node, level, edge, after, before=None):
        return timing.crossing(time, vector(waves, node), level, edge, after, before)

    read, write = 3, 2
    edge = cross("clk", half, "rise", clocking.edge(read) - 0.5e-9)
    fall = cross("clk", half, "fall", edge)
    stop = clocking.edge(read + 1) + 6e-9
    dec_en = cross("dec_en", half, "rise", edge)
    rs = cross("rs0", half, "rise", dec_en)
    wl_en = cross("wl_en", half, "rise", edge)
    wl10 = cross("wl0", 0.1 * vdd, "rise", wl_en)
    sae = cross("sae", half, "rise", wl_en)
    driver_settled = cross("pwd0", -DRIVER_TOLERANCE, "rise", rs)
    forward = value_at(time, vector(waves, "vfbb"), wl10)
    access_settled = cross("pwa0", forward - ACCESS_MARGIN, "rise", rs)
    reverse = vector(waves, "vrbb")
    access_left = timing.crossing(time, vector(waves, "pwa0") - reverse, DRIVER_TOLERANCE, "rise", rs)
    q_times = []
    for bit in range(PATH_COLUMNS_FULL):
        direction = "rise" if 0xAAAA >> bit & 1 else "fall"
        q_times.append(cross(f"q{bit}", half, direction, sae, fall))
    splits = [np.abs(vector(waves, f"bl{bit}") - vector(waves, f"blb{bit}")) for bit in range(PATH_COLUMNS_FULL)]
    at_sae = [value_at(time, split, sae) for split in splits]

    # the split's straight part on the slower column, from 0.3 to 0.8 V once the word line is up, and where
    # it meets zero
    slower = splits[int(np.argmin(at_sae))]
    early = timing.crossing(time, slower, SPLIT_LOW, "rise", wl10, fall)
    late = timing.crossing(time, slower, SPLIT_HIGH, "rise", early, fall)
    rate = (SPLIT_HIGH - SPLIT_LOW) / (1e9 * (late - early))
    onset = early - 1e-9 * SPLIT_LOW / rate

    wl_en_fall = cross("wl_en", half, "fall", fall)
    wl_fall = cross("wl0", 0.1 * vdd, "fall", wl_en_fall)
    dec_en_fall = cross("dec_en", half, "fall", fall)
    rs_fall = cross("rs0", half, "fall", dec_en_fall)
    wells_back = max(timing.crossing(time, vector(waves, well) - reverse, DRIVER_TOLERANCE, "fall", rs_fall, stop)
                     for well in ("pwa0", "pwd0"))

    # the safe setting's extra stage, which toggles with TRIM low too
    last_tap, trim_tap = taps or trim_taps()
    trim_stage = cross(trim_tap, half, "rise", edge) - cross(last_tap, half, "rise", edge)

    write_edge = cross("clk", half, "rise", clocking.edge(write) - 0.5e-9)
    we = cross("we", half, "rise", write_edge)

    return {
        "t_clock_to_dec_en_ns": 1e9 * (dec_en - edge),
        "t_clock_to_wl_en_ns": 1e9 * (wl_en - edge),
        "t_wl_en_to_sae_ns": 1e9 * (sae - wl_en),
        "t_trim_stage_ns": 1e9 * trim_stage,
        "t_clock_to_we_ns": 1e9 * (we - write_edge),
        "t_clock_fall_to_wl_en_ns": 1e9 * (wl_en_fall - fall),
        "t_clock_fall_to_dec_en_ns": 1e9 * (dec_en_fall - fall),
        "t_decoder_ns": 1e9 * (rs - dec_en),
        "t_decoder_release_ns": 1e9 * (rs_fall - dec_en_fall),
        "t_wake_ns": 1e9 * (max(driver_settled, access_settled) - rs),
        "t_well_leave_ns": 1e9 * (access_left - rs),
        "t_release_ns": 1e9 * (wells_back - rs_fall),
        "t_wordline_ns": 1e9 * (wl10 - wl_en),
        "t_wordline_fall_ns": 1e9 * (wl_fall - wl_en_fall),
        "t_sense_ns": 1e9 * (max(q_times) - sae),
        "split_at_sae_mv": 1e3 * min(at_sae),
        "split_rate_v_per_ns": rate,
        # the cell current follows the word line up over a ramp, whose straight tail meets zero halfway along it
        "t_cell_ramp_ns": max(0.0, 2e9 * (onset - wl10)),
        "path_read_ns": 1e9 * (max(q_times) - edge),
    }


def standby_figures(values, levels, vdd):
    """Each level's cell, controller and well-junction power in pW, checking that every cell kept its state."""
    rows = []
    for index, level in enumerate(levels):
        if values[f"q_cell{index}"] > 0.1 * vdd:
            raise BenchError(f"the standby cell at VRBB = {level} V lost its state (Q at {values[f'q_cell{index}']:.3g} V)")
        rows.append({"level": level, "cell_pw": 1e12 * values[f"p_cell{index}"],
                     "well_pa": 1e12 * values[f"i_well{index}"],
                     "controller_pw": 1e12 * values[f"p_ctl{index}"], "diode_pw": 1e12 * values[f"p_diode{index}"]})
    return rows


def fit_leakage(rows, vdd, temp, rail):
    """Parameters of the model's leakage equations, from the standby operating points at several VRBB levels.

    The wells collect the junction current of every n+ node. At VRBB = 0 only the nodes at VDD contribute,
    and below that the nodes at VSS add a current that saturates within a few kT/q.
    """
    levels = np.array([row["level"] for row in rows])
    if 0.0 not in levels or len(levels) < 4:
        raise BenchError("the leakage fit needs VRBB = 0 and at least three reverse levels")
    well = np.array([row["well_pa"] for row in rows])
    cell = np.array([row["cell_pw"] for row in rows])
    if np.any(well <= 0) or np.any(cell <= 0):
        raise BenchError("a standby cell drew no current or returned power")
    shape = 1.0 - np.exp(levels / (BOLTZMANN_EV * (temp + 273.15)))
    (junction_high, junction_low), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(levels), shape]), well, rcond=None)
    junction = (vdd - levels) * junction_high - levels * junction_low * shape
    channel = (cell - junction) / vdd
    if np.any(channel <= 0):
        raise BenchError("the junction share exceeds a cell's power, so the channel fit has no data")

    def channel_current(level, p_side, n_side, slope):
        return p_side + n_side * np.exp(level / slope)

    try:
        (p_side, n_side, slope), _ = curve_fit(
            channel_current, levels, channel, p0=(channel.min() / 2, channel.max(), 0.1),
            bounds=([0.0, 0.0, 0.01], [np.inf, np.inf, 10.0]), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"the channel fit failed: {error}") from None
    # controllers and wells only ever sit at a reverse rail, and a controller leaks far more at VRBB = 0;
    # its power falls and rises again over the reverse levels, quadratic in its logarithm about the rail
    reverse = levels < 0
    controller_power = np.array([row["controller_pw"] for row in rows])
    if np.any(controller_power[reverse] <= 0):
        raise BenchError("a controller drew no current or returned power")
    curvature, controller_slope, at_rail = np.polyfit(levels[reverse] - rail, np.log(controller_power[reverse]), 2)
    diode_current = np.array([row["diode_pw"] for row in rows]) / (vdd - levels)
    diode_slope, diode_zero = np.polyfit(-levels[reverse], diode_current[reverse], 1)
    parameters = {"i_channel_p_pa": p_side, "i_channel_n_pa": n_side, "v_body_v": slope,
                  "i_junction_pa": junction_high, "i_junction_vss_pa": junction_low,
                  "p_controller_pw": math.exp(at_rail), "controller_slope_per_v": controller_slope,
                  "controller_curvature_per_v2": curvature,
                  "i_diode_pa": diode_zero, "g_diode_pa_per_v": diode_slope}

    # every source near its operating point at every level; the controllers, about a tenth of the array's
    # power at most, bend too sharply at their best reverse level for a closer fit of this form
    tolerances = {"cell_pw": 0.10, "controller_pw": 0.20, "diode_pw": 0.10}
    modelled = {"cell_pw": vdd * channel_current(levels, p_side, n_side, slope) + junction,
                "controller_pw": np.exp(np.polyval([curvature, controller_slope, at_rail], levels - rail)),
                "diode_pw": (vdd - levels) * (diode_zero + diode_slope * -levels)}
    for name, values in modelled.items():
        measured = np.array([row[name] for row in rows])
        inside = np.ones_like(reverse) if name == "cell_pw" else reverse
        error = np.max(np.abs(values - measured)[inside] / np.abs(measured)[inside])
        if error > tolerances[name]:
            raise BenchError(f"the leakage fit misses {name} by {100 * error:.1f}% at some VRBB level")
    return {name: float(value) for name, value in parameters.items()}


def fit_margins(hold, read, vdd, vfbb, vrbb):
    """Linear margins about the corner: hold at (VDD, VRBB), (0.9 VDD, VRBB), (VDD, VRBB + 0.1); read likewise in VFBB."""
    step_vdd, step_rail = 0.1 * vdd, 0.1
    for name, values in (("hold", hold), ("read", read)):
        if len(values) != 3 or min(values) <= 0:
            raise BenchError(f"the {name} margin needs three positive butterflies, got {values}")
    return {"hold_snm_mv": hold[0], "hold_snm_per_vdd": (hold[0] - hold[1]) / (1e3 * step_vdd),
            "hold_snm_per_vrbb": (hold[2] - hold[0]) / (1e3 * step_rail),
            "read_snm_mv": read[0], "read_snm_per_vdd": (read[0] - read[1]) / (1e3 * step_vdd),
            "read_snm_per_vfbb": (read[0] - read[2]) / (1e3 * step_rail),
            "vfbb_fit_v": vfbb, "vrbb_fit_v": vrbb}


def core_parameters(path, i_cell_read_ua, vdd):
    """The core's parameters: step delays, and the bitline capacitance that gives the measured split rate."""
    if path["split_rate_v_per_ns"] <= 0 or i_cell_read_ua <= 0:
        raise BenchError("no bitline split or no read current, so the bitline capacitance has no fit")
    names = ["t_decoder_ns", "t_decoder_release_ns", "t_wake_ns", "t_well_leave_ns", "t_release_ns", "t_wordline_ns",
             "t_wordline_fall_ns", "t_cell_ramp_ns", "t_sense_ns"]
    parameters = {name: path[name] for name in names}
    parameters["i_cell_read_ua"] = i_cell_read_ua
    parameters["c_bitline_ff"] = i_cell_read_ua / path["split_rate_v_per_ns"]
    parameters["v_sense_threshold_mv"] = SENSE_THRESHOLD_MV
    parameters["vdd_v"] = vdd
    return parameters


def sequencer_parameters(path):
    names = ["t_clock_to_dec_en_ns", "t_clock_to_wl_en_ns", "t_wl_en_to_sae_ns", "t_clock_to_we_ns",
             "t_clock_fall_to_wl_en_ns", "t_clock_fall_to_dec_en_ns", "t_trim_stage_ns"]
    return {name: path[name] for name in names}


# the model in Icarus
def run_model(parameters, folder, point):
    """Compiles and runs the model bench with the fitted parameters as plusargs; returns its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "plumwell_model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    arguments = [f"+{name}={value:.9g}" for name, value in {**parameters, **point}.items()]
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=600)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model bench failed: {(result.stdout + result.stderr).strip()[-400:]}")
    figures = {}
    for name, value in ECHO.findall(result.stdout):
        figures[name] = float(value)
    for name in ("model_read_ns", "model_wrong_bits", "model_leakage_ratio", "model_hold_snm_mv"):
        if name not in figures or not math.isfinite(figures[name]):
            raise BenchError(f"the model bench printed no {name}")
    if figures["model_read_ns"] <= 0:
        raise BenchError("the model's Q never changed on the toggling read")
    return figures


def transistor_read_ns(waves):
    """CLK at the pin to the slowest toggling Q bit at 50%, as the access bench measures it."""
    benchpost._require_span(waves, stimulus.end_time(ACCESS_SEQUENCE, ACCESS_CLOCKING))
    vdd = benchpost._supply(waves)
    reads = stimulus.expected_reads(ACCESS_SEQUENCE)
    return 1e9 * timing.worst(benchpost._read_access(waves, ACCESS_CLOCKING, index, previous[2], data, vdd)
                              for previous, (index, _, data) in zip(reads, reads[1:]))


def read_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0 or model_ns <= 0:
        raise BenchError("a read time that is not positive")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


def fit_corner(corner):
    """Every block run and fit at the corner: the model's parameters and the block figures."""
    path = path_figures(load(_run_and_path(corner)), corner.vdd)

    levels = sorted(set(REVERSE_LEVELS) | {corner.vrbb}, reverse=True)
    log = run_spice(corner.folder / "standby", "standby", standby_deck(corner, levels))
    names = ["i_cell_read"] + [f"{name}{index}" for index in range(len(levels))
                               for name in ("p_cell", "i_well", "p_ctl", "p_diode", "q_cell")]
    values = echoed(log, names)
    rows = standby_figures(values, levels, corner.vdd)
    leakage = fit_leakage(rows, corner.vdd, corner.temp, corner.vrbb)

    margins = {}
    for kind, template, rail in (("hold", "hold.sp", "reverse"), ("read", "read.sp", "forward")):
        results = []
        for index, (supply, shift) in enumerate(((corner.vdd, 0.0), (0.9 * corner.vdd, 0.0), (corner.vdd, 0.1))):
            forward = corner.vfbb - (shift if rail == "forward" else 0.0)
            reverse = corner.vrbb + (shift if rail == "reverse" else 0.0)
            folder = corner.folder / f"{kind}{index}"
            run_spice(folder, kind, butterfly_deck(corner, template, supply, forward, reverse))
            try:
                results.append(1e3 * snm.snm_from_file(folder / "butterfly.txt"))
            except snm.ButterflyError as error:
                raise BenchError(f"{kind} butterfly {index}: {error}") from None
        margins[kind] = results
    parameters = core_parameters(path, 1e6 * values["i_cell_read"], corner.vdd)
    parameters |= sequencer_parameters(path)
    parameters |= leakage
    parameters |= fit_margins(margins["hold"], margins["read"], corner.vdd, corner.vfbb, corner.vrbb)
    parameters |= {"vdd_fit_v": corner.vdd, "temp_fit_c": corner.temp}
    at_rail = next(row for row in rows if row["level"] == corner.vrbb)
    blocks = {"path_read_ns": path["path_read_ns"], "path_split_at_sae_mv": path["split_at_sae_mv"],
              "block_cell_pw": at_rail["cell_pw"], "block_controller_pw": at_rail["controller_pw"],
              "block_well_diode_pw": at_rail["diode_pw"], "block_hold_snm_mv": margins["hold"][0],
              "block_read_snm_mv": margins["read"][0]}
    return parameters, blocks


def _run_and_path(corner):
    folder = corner.folder / "path"
    run_spice(folder, "path", path_deck(corner))
    return folder / "path.txt"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-only", action="store_true", help="block runs, fit and model only, no transistor access")
    parser.add_argument("--parameters", help="also write the fitted parameters to this file, one name = value a line")
    args = parser.parse_args(argv)
    started = clock.time()
    try:
        corner = corner_from_environment()
        parameters, blocks = fit_corner(corner)
        point = {"vdd_v": corner.vdd, "temp_c": corner.temp, "vfbb_v": corner.vfbb, "vrbb_v": corner.vrbb}
        model = run_model(parameters, corner.folder / "icarus", point)
        figures = {}
        if not args.fit_only:
            run_spice(corner.folder / "access", "access", access_deck(corner))
            read_ns = transistor_read_ns(load(corner.folder / "access" / "access.txt"))
            figures["read_ns"] = read_ns
            figures["read_error_pct"] = read_error_pct(model["model_read_ns"], read_ns)
        figures |= model | blocks
    except (BenchError, WaveError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    if args.parameters:
        Path(args.parameters).write_text("".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in parameters.items():
        print(f"fit_{name} = {value:.6g}")
    print(f"bench_wall_s = {clock.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
