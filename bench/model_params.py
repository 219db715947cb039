# ==============================================================================
# model_params.py : block runs that give the model its parameters
# ==============================================================================

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import cdac_trim, comparator_noise, comparator_offset_post
from bench.decks import ROOT, STORE, TRIM_BITS, includes, printed, run, stored_run
from model import cdac_measure as cm
from model import cdac_model, measure

AC_HZ = 1e6

# Load run: one top-plate reset, then a step on x and one on y, each charge
# read over LOAD_WINDOW_S.
LOAD_RESET_S = (20e-9, 120e-9)
LOAD_X_STEP_S = 200e-9
LOAD_Y_STEP_S = 260e-9
LOAD_WINDOW_S = 40e-9
LOAD_STEP_V = 0.01
GATE_OFF_V = cdac_trim.GATE_OFF

# The offset at the top plates is the lone comparator's, one deck a seed, and
# the differential residue that the top-plate reset switches leave on x, from
# one deck of INJECTION_BLOCKS sampling blocks. Draws are paired in order.
OFFSET_SEEDS = tuple(range(101, 133))
# four ramps at a time, so that the 32 ramps of a corner are eight long
OFFSET_JOBS = 4
# The drawn comparator can decide alternately for one step about its trip
# point, so each leg's trip point is the middle of its band of changing
# decisions, and the band may span two steps of the second pass (0.5 mV a
# decision), where the third pass's limit spans five of 0.1 mV; the margin
# takes the rounding of the ramp's levels.
OFFSET_BAND_LIMIT_V = 1.05e-3
INJECTION_SEED = 201
INJECTION_BLOCKS = 32
TOP_PLATE_F = 1.3e-12
CONFIDENCE_Z = 1.959964


def corner_value(name):
    return float(os.environ[f"SIGNOFF_{name.upper()}"])


def farads(current_a):
    """Capacitance from the current of a 1 V ac source at AC_HZ."""
    if not math.isfinite(current_a) or current_a <= 0:
        raise measure.MeasureError(f"ac current {current_a} A does not give a capacitance")
    return current_a / (2 * math.pi * AC_HZ)


# ------------------------------------------------------------------------------
# Weights of the CDAC
# ------------------------------------------------------------------------------

def weight_run(folder):
    """The cdac_trim sequence on the cell: relative weights, LSB table and the MSB unit's gain."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    plan = cdac_trim.cycles()
    run(folder, "weights", cdac_trim.deck(plan, netlist))
    values = cdac_trim.readings(folder, plan)
    steps = {bit: cm.step_size(*values[index]) for index, bit in enumerate(cm.BITS)}
    table = [cm.lsb_array_weight(*row) for row in values[len(cm.BITS):]]
    span = corner_value("vrefp") - corner_value("vrefn")
    return {"weights": cm.bit_weights(steps), "lsb_table": table, "unit_gain": steps[cm.MSB_UNIT] / span}


# ------------------------------------------------------------------------------
# Capacitances of the cell and of its loads
# ------------------------------------------------------------------------------

def held_lines(trim_code):
    lines = [f"v{line} {line} 0 {{vrefn}}" for line in cm.BITS]
    lines += [f"vtrim{bit} trim{bit} 0 {'{vdd}' if trim_code >> bit & 1 else 0}" for bit in range(TRIM_BITS)]
    return lines


def ac_pair(first, second):
    """Two ac runs, the first with first driven and the second with second driven."""
    return [
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        f"let i_{first}_{first} = mag(i(v{first}))",
        f"let i_{first}_{second} = mag(i(v{second}))",
        f"print i_{first}_{first} i_{first}_{second}",
        f"alter v{first} acmag=0",
        f"alter v{second} acmag=1",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        f"let i_{second}_{second} = mag(i(v{second}))",
        f"print i_{second}_{second}",
    ]


def capacitance_run(folder):
    """C_xx, C_yy and the x-to-y capacitance at the reset code, with x and y held at vcm.

    The cell sits as in the weight run, with the same reset switches, and is
    read with every line and the other top plate at ac ground.
    """
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = "\n".join([
        "model_params: capacitances of tapir_cdac at the reset code",
        includes(),
        ".param vcm_level={(vrefp+vrefn)/2}",
        "vsup vdd 0 {vdd}",
        "vvcm vcm_src 0 {vcm_level}",
        "rvcm vcm_src vcm 10",
        *held_lines(cm.RESET_CODE),
        "vtop top_rst 0 0",
        f"vgate gate_top 0 {GATE_OFF_V}",
        "voff reset_off 0 {vdd}",
        cdac_trim.reset_switches(),
        "vx x 0 dc {vcm_level} ac 1",
        "vy y 0 dc {vcm_level} ac 0",
        cdac_trim.cell_line(netlist),
        ".control",
        *ac_pair("x", "y"),
        ".endc",
        ".end",
        "",
    ])
    log = run(folder, "capacitance", text)
    return {"c_xx": farads(printed(log, "i_x_x")), "c_bridge": farads(printed(log, "i_x_y")),
            "c_yy": farads(printed(log, "i_y_y"))}


def sampling_lines(suffix="", halves=("msb", "lsb")):
    """Sampling halves of the converter, bottom plates on b_p9.. and tops on x_p, y_p, x_n, y_n.

    suffix is appended to every top plate and to vcm, so that several
    converters' sampling halves can share one deck.
    """
    lines = []
    for side in "pn":
        msb = " ".join(f"b_{side}{bit}" for bit in range(9, 4, -1))
        lsb = " ".join(f"b_{side}{bit}" for bit in range(4, -1, -1)) + f" be_{side}"
        if "msb" in halves:
            lines.append(f"xsample_msb_{side}{suffix} vin_{side} {msb} x_{side}{suffix} vcm{suffix} track top_rst park "
                         "vrefp vrefn vdd 0 tapir_sample_msb")
        if "lsb" in halves:
            lines.append(f"xsample_lsb_{side}{suffix} vin_{side} {lsb} y_{side}{suffix} vcm{suffix} track top_rst "
                         "vrefp vrefn vdd 0 tapir_sample_lsb")
    return lines


def sample_plates():
    """Bottom-plate nets of the sampling halves."""
    return [f"b_{side}{bit}" for side in "pn" for bit in range(9, -1, -1)] + ["be_p", "be_n"]


def held_sample_lines(plates):
    """Supply, references, a mid-scale input, every bottom plate on vrefn, track and park low."""
    return [
        ".param vcm_level={(vrefp+vrefn)/2}",
        "vsup vdd 0 {vdd}",
        "vrp vrefp 0 {vrefp}",
        "vrn vrefn 0 {vrefn}",
        "vin in_src 0 {vcm_level}",
        "rinp in_src vin_p 200",
        "rinn in_src vin_n 200",
        *[f"v{plate} {plate} 0 {{vrefn}}" for plate in plates],
        "vtrack track 0 0",
        "vpark park 0 0",
    ]


def load_run(folder):
    """Capacitance of the sampling halves and the comparator on x and y, and of the weight run's switches.

    The MSB sampling half and the comparator load x, the LSB sampling half
    loads y. The halves are held as they convert: track low, every bottom
    plate on a reference, and the top plates released by one top_rst pulse,
    so the floating reset gates sit where a conversion leaves them. A DC
    operating point leaves those gates wherever leakage puts them (the PMOS
    reset gate of y fell low enough at ff_hot to connect y to vcm), so each
    plate takes a small step in a transient and its source's charge is read,
    less the leakage over the same time before the step. The model adds the
    difference to the cell, because the weight run already holds the
    switches.
    """
    plates = sample_plates()
    step = f"{LOAD_STEP_V:g}"
    x_at, y_at = LOAD_X_STEP_S, LOAD_Y_STEP_S
    text = "\n".join([
        "model_params: loads of the sampling halves and tapir_comparator on x and y",
        includes(),
        *held_sample_lines(plates),
        f"vtop top_rst 0 pwl(0 0 {LOAD_RESET_S[0]:g} 0 {LOAD_RESET_S[0] + 0.2e-9:g} {{vdd}} "
        f"{LOAD_RESET_S[1]:g} {{vdd}} {LOAD_RESET_S[1] + 0.2e-9:g} 0)",
        "vclock clk 0 0",
        "venable cmp_en 0 {vdd}",
        *sampling_lines(),
        "xcmp x_p x_n clk cmp_en cmp_en 0 comp vdd 0 tapir_comparator",
        "xload comp_load comp vdd 0 sg13g2_buf_1",
        f"vx_p x_p 0 pwl(0 {{vcm_level}} {x_at:g} {{vcm_level}} {x_at + 1e-9:g} {{vcm_level+{step}}})",
        f"vy_p y_p 0 pwl(0 {{vcm_level}} {y_at:g} {{vcm_level}} {y_at + 1e-9:g} {{vcm_level+{step}}})",
        "vx_n x_n 0 {vcm_level}",
        "vy_n y_n 0 {vcm_level}",
        "",
        "* the weight run's reset switches alone",
        "vbvcm bvcm 0 {vcm_level}",
        f"vbgate bgate 0 {GATE_OFF_V}",
        "vboff boff 0 {vdd}",
        cdac_trim.reset_switches("bx", "by", "bgate", "boff", "bvcm", "bench"),
        f"vbx bx 0 pwl(0 {{vcm_level}} {x_at:g} {{vcm_level}} {x_at + 1e-9:g} {{vcm_level+{step}}})",
        f"vby by 0 pwl(0 {{vcm_level}} {y_at:g} {{vcm_level}} {y_at + 1e-9:g} {{vcm_level+{step}}})",
        ".control",
        "save i(vx_p) i(vy_p) i(vbx) i(vby)",
        f"tran 0.1n {y_at + LOAD_WINDOW_S:g}",
        *[line for source, at in (("vx_p", x_at), ("vy_p", y_at), ("vbx", x_at), ("vby", y_at))
          for line in charge_lines(source, at)],
        "print q_vx_p q_vy_p q_vbx q_vby",
        ".endc",
        ".end",
        "",
    ])
    log = run(folder, "loads", text)
    return {"sample_x": step_farads(printed(log, "q_vx_p")), "sample_y": step_farads(printed(log, "q_vy_p")),
            "switches_x": step_farads(printed(log, "q_vbx")), "switches_y": step_farads(printed(log, "q_vby"))}


def charge_lines(source, at):
    """Charge that a plate's source delivers over its step, less the same span before it."""
    return [
        f"meas tran after_{source} integ i({source}) from={at:g} to={at + LOAD_WINDOW_S:g}",
        f"meas tran before_{source} integ i({source}) from={at - LOAD_WINDOW_S:g} to={at:g}",
        f"let q_{source} = before_{source} - after_{source}",
    ]


def step_farads(charge_c):
    """Capacitance from the charge of a LOAD_STEP_V step."""
    if not math.isfinite(charge_c) or charge_c <= 0:
        raise measure.MeasureError(f"a step of {LOAD_STEP_V} V drew {charge_c} C, which gives no capacitance")
    return charge_c / LOAD_STEP_V


# ------------------------------------------------------------------------------
# Comparator noise and offset
# ------------------------------------------------------------------------------

def noise_run(folder):
    """Input-referred noise of the comparator at the full and the standby tail, the noise bench's own estimate."""
    log, _ = comparator_noise.noise_run(folder)
    return {"full": printed(log, "vn_rms_mv") * 1e-3, "standby": printed(log, "vn_standby_mv") * 1e-3}


SEED_OPTION = re.compile(r"^(\.options?\b.*?\bseed\s*=\s*)(\d+)", re.M | re.I)


def with_seed(text, seed):
    """The header with its one seed option replaced.

    ngspice keeps the first seed option of a deck and ignores any later one,
    so a seed appended after the header would leave every run on the header's
    draws.
    """
    found = SEED_OPTION.findall(text)
    if len(found) != 1 or len(re.findall(r"\bseed\s*=", text, re.I)) != 1:
        raise measure.MeasureError(f"the header holds {len(found)} seed options, one expected")
    return SEED_OPTION.sub(lambda match: f"{match.group(1)}{int(seed)}", text)


def mismatch_header(seed):
    """The corner's header with the kit's mismatch sections and its seed replaced."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    sections = r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(?:_mismatch)?\s*$"
    text, count = re.subn(sections, r"\1\2_mismatch", text, flags=re.M)
    if count != 5:
        raise measure.MeasureError(f"the header names {count} of the kit's five mismatch libraries")
    return with_seed(text, seed)


def comparator_offset_run(folder, seed):
    """Offset in volts of the lone comparator deck at one seed.

    The deck stops after its second ramp, at 0.5 mV a decision, which adds
    about 0.1 mV rms to each sample and nothing that shows in the sigma.
    """
    title, body = (ROOT / "bench" / "offset_comparator.sp").read_text().split("\n", 1)
    if body.count("let passes = 3") != 1:
        raise measure.MeasureError("the lone comparator deck sets no pass count")
    body = body.replace("let passes = 3", "let passes = 2")
    text = "\n".join([title, mismatch_header(seed), ".include cells.spice", body])
    _, stored = stored_run(folder, "offset", text, ["offset_comparator.data"])
    table = measure.read_wrdata(folder / "offset_comparator.data", comparator_offset_post.COLUMNS)
    return comparator_offset_post.offset_hysteresis_band(table, OFFSET_BAND_LIMIT_V)[0], stored


def injection_deck(seed):
    """MSB sampling halves of INJECTION_BLOCKS converters through one top-plate reset, x loaded as by the CDAC.

    The bottom plates sit on vrefn with track low, so only the top-plate
    reset switches act. x starts at vcm and top_rst is high for one clock
    period from 10 ns.
    The x reset switches sit in the MSB halves, so the LSB halves, which
    reset y and would double the run time, are left out, and each block's
    vcm has the decoupling of its two MSB halves.
    """
    plates = sample_plates()
    stop = 10e-9 + 2 / corner_value("fclk")
    lines = [
        "model_params: top-plate reset residue of the MSB sampling halves",
        mismatch_header(seed),
        ".include cells.spice",
        *held_sample_lines(plates),
        "vtop top_src 0 pwl(0 0 10n 0 10.2n {vdd} {10n+1/fclk} {vdd} {10.2n+1/fclk} 0)",
        "rtop top_src top_rst 50",
    ]
    for index in range(INJECTION_BLOCKS):
        lines += sampling_lines(str(index), halves=("msb",))
        lines += [f"xc{top}{index} {top}{index} 0 cparasitic c={TOP_PLATE_F:g}" for top in ("x_p", "x_n")]
        # x starts at vcm, as it does after a conversion, so the pulse
        # measures the switches' injection and not how far x had to travel
        lines.append(f".ic v(x_p{index})={{vcm_level}} v(x_n{index})={{vcm_level}}")
    residues = [f"let residue{index} = v(x_p{index})[last] - v(x_n{index})[last]\nprint residue{index}"
                for index in range(INJECTION_BLOCKS)]
    lines += [
        ".control",
        "save " + " ".join(f"v(x_p{index}) v(x_n{index})" for index in range(INJECTION_BLOCKS)),
        f"tran 1n {stop:g}",
        "let last = length(time) - 1",
        *residues,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def injection_run(folder):
    """Differential residue in volts on x of every sampling block after its top-plate reset."""
    log, stored = stored_run(folder, "injection", injection_deck(INJECTION_SEED), [])
    return np.array([printed(log, f"residue{index}") for index in range(INJECTION_BLOCKS)]), stored


def sigma_bounds(samples):
    """Standard deviation and its two-sided 95 % confidence bounds, from chi-square.

    The chi-square quantiles use the Wilson-Hilferty approximation, within
    0.2 % of the tables from 10 samples up.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 10 or not np.all(np.isfinite(samples)):
        raise measure.MeasureError(f"{samples.size} offset samples, at least 10 finite ones needed")
    freedom = len(samples) - 1
    sigma = float(np.std(samples, ddof=1))

    def quantile(z):
        return freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3

    return sigma, sigma * math.sqrt(freedom / quantile(CONFIDENCE_Z)), sigma * math.sqrt(freedom / quantile(-CONFIDENCE_Z))


def offset_run(folder):
    """Offsets in volts at the top plates, each a comparator draw plus a reset-switch draw."""
    residues, injection_stored = injection_run(folder)

    def one(seed):
        place = folder / f"seed{seed}"
        place.mkdir(exist_ok=True)
        return comparator_offset_run(place, seed)

    with ThreadPoolExecutor(OFFSET_JOBS) as pool:
        found = list(pool.map(one, OFFSET_SEEDS))
    comparators = np.array([offset for offset, _ in found])
    stored = [seed for seed, (_, was_stored) in zip(OFFSET_SEEDS, found) if was_stored]
    print(f"offset: {len(stored)} of {len(OFFSET_SEEDS)} comparator ramps and "
          f"{'the' if injection_stored else 'no'} top-plate reset run taken from {STORE}, "
          "stored by an earlier run of the same decks on the same cells")
    return {"comparator": comparators, "residue": residues[:len(comparators)],
            "offsets": comparators + residues[:len(comparators)]}


# ------------------------------------------------------------------------------
# Drawn areas
# ------------------------------------------------------------------------------

def mim_areas(netlist, cell="tapir_cdac"):
    """Area of every MIM unit of each line and trim bit, and of the bridge.

    The areas are taken as drawn, so a unit of the wrong size or a missing
    one reaches the model through its weights and its mismatch alike.
    """
    _, body = cm.subckt_body(cm.logical_lines(Path(netlist).read_text()), cell)
    found = {}
    for line in body:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        nodes, device, settings = cm.instance_parts(words)
        if device not in cm.BRIDGE_DEVICES:
            continue
        if "w" not in settings or "l" not in settings:
            raise measure.MeasureError(f"MIM without w and l: {line!r}")
        top, bottom = (re.sub(r"__\d+$", "", node.lower()) for node in nodes[:2])
        area = cm.spice_value(settings["w"]) * cm.spice_value(settings["l"]) * 1e12
        found.setdefault((top, bottom), []).append(area)

    def units(top, bottom):
        if (top, bottom) not in found:
            raise measure.MeasureError(f"{cell} holds no MIM from {top} to {bottom}")
        return found[(top, bottom)]

    lines = {line: units("x" if line in cdac_model.MSB_LINES else "y", line) for line in cm.BITS}
    bridge = units("y", "x")
    if len(bridge) != 1:
        raise measure.MeasureError(f"{cell} holds {len(bridge)} bridge devices, one expected")
    trim = {bit: units("y", f"t{bit}") for bit in range(len(cdac_model.TRIM_UNITS))}
    return cdac_model.Areas(lines, bridge[0], trim)
