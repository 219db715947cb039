# ==============================================================================
# decks.py : whole-circuit decks written and run by the command benches
# ==============================================================================

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

from model import measure
from model.cdac_measure import instance_parts, logical_lines

ROOT = Path(__file__).resolve().parent.parent

BITS = [f"q{bit}" for bit in range(9, -1, -1)]
CODE_VECTORS = "v(valid) v(cal_done) " + " ".join(f"v({bit})" for bit in BITS)
TRIM_BITS = 6
TRIM_VECTORS = " ".join(f"v(xadc.xcore.trim{bit})" for bit in range(TRIM_BITS - 1, -1, -1))
TRIM_PINS = " ".join(f"to{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
# the trim plates of both sides, and the gates of each plate's transmission
# gate, NMOS (on) and PMOS (onb), which bench/trim_switches.inc reads
TRIM_PLATES = [f"v(xadc.xcore.xcdac_{side}.t{bit})" for side in "pn" for bit in range(TRIM_BITS - 1, -1, -1)]
TRIM_GATES = [f"v(xadc.xcore.xcdac_{side}.xtsw{bit}_{gate})" for side in "pn"
              for bit in range(TRIM_BITS - 1, -1, -1) for gate in ("on", "onb")]
OUTPUT_PINS = " ".join(BITS) + f" valid mode8 cal_done {TRIM_PINS}"

# A conversion's sample is taken 10 cycles before its valid strobe. With the
# trim preloaded, the first sample falls 1.29 us after time zero, and trim
# holds trim_in from the first edge after reset release at 1.04 us.
SAMPLE_BEFORE_VALID_CYCLES = 10
STANDBY_SAMPLE_BEFORE_VALID_CYCLES = 8
# codes are read at the middle of the valid strobe
STROBE_MIDDLE_CYCLES = 0.5
PRELOADED_FIRST_SAMPLE_S = 1.29e-6
PRELOADED_TRIM_CHECK_S = 1.2e-6


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def project_text(relative):
    text = (ROOT / relative).read_text()
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)


def includes(header=None, netlist=None):
    """The corner's header and the netlist that signoff gives, or copies of them."""
    return f".include {header or os.environ['SIGNOFF_HEADER']}\n.include {netlist or os.environ['SIGNOFF_NETLIST']}"


def sparse_header(folder):
    """A copy of the corner's header that solves with Sparse 1.3, which .noise needs: ngspice refuses it under KLU."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text = re.sub(r"(?im)^(\.options?\b.*?)\bklu\b", r"\1sparse", text)
    path = Path(folder) / "header_sparse.spice"
    path.write_text(text)
    return path


def supplies(reference_ohms=None):
    """The benches' supplies, with another source impedance in each reference if given."""
    text = project_text("bench/supplies.inc")
    if reference_ohms is None:
        return text
    if text.count(".param rref=10\n") != 1:
        raise measure.MeasureError("supplies.inc sets no single reference impedance")
    return text.replace(".param rref=10\n", f".param rref={reference_ohms:g}\n")


def deck(title, stimulus, control, reference_ohms=None, header=None, netlist=None):
    return "\n".join([
        title,
        includes(header, netlist),
        project_text("spice/tapir_core.spice"),
        supplies(reference_ohms),
        stimulus,
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


def adc_line(trim_load, trim_bits, standby="low"):
    if len(trim_bits) != TRIM_BITS:
        raise measure.MeasureError(f"{len(trim_bits)} trim inputs, {TRIM_BITS} needed")
    return ("xadc vin_p vin_n vrefp vrefn clk rst_n " + trim_load + " " + " ".join(trim_bits) +
            f" {standby} low low " + " ".join(["low"] * 11) + f" {OUTPUT_PINS} vdd 0 tapir_adc")


def preloaded_adc_line(standby="low"):
    """The converter with trim_load and the trim inputs on the pins of preload_lines."""
    return adc_line("tload", [f"ti{bit}" for bit in range(TRIM_BITS - 1, -1, -1)], standby)


def pin(name, wave):
    """A bench input driven through 50 ohm into the 1 pF of its pin."""
    return [f"v{name} {name}_src 0 {wave}", f"r{name} {name}_src {name} 50",
            f"xpin_{name} {name} 0 cparasitic c=1p"]


# a logic input that is high from the start rises with the supply
HIGH = "pwl(0 0 {tsup} {vdd})"


def preload_lines(trim_code):
    """trim_load high and the trim inputs at a code, each through its pin."""
    lines = pin("tload", HIGH)
    if not 0 <= trim_code < 2 ** TRIM_BITS:
        raise measure.MeasureError(f"trim code {trim_code} is outside 0 to {2 ** TRIM_BITS - 1}")
    for bit in range(TRIM_BITS):
        lines += pin(f"ti{bit}", HIGH if trim_code >> bit & 1 else "0")
    return "\n".join(lines)


def edge(time_s, before, after):
    """pwl points of a 200 ps step at time_s."""
    return f"{time_s:.4e} {before} {time_s + 200e-12:.4e} {after}"


def test_port_lines(top_on_s, top_off_s, msb_fall_s, lsb_rise_s, test_on_s=None):
    """Test-port pins: top plates reset in state A, bit 5 falls, then the LSB array and e rise.

    test_en is high from test_on_s, or from time zero without it.
    """
    enable = HIGH if test_on_s is None else f"pwl(0 0 {edge(test_on_s, 0, '{vdd}')})"
    return [
        *pin("ten", enable),
        *pin("ttop", f"pwl(0 0 {edge(top_on_s, 0, '{vdd}')} {edge(top_off_s, '{vdd}', 0)})"),
        *pin("td6", f"pwl(0 0 {{tsup}} {{vdd}} {edge(msb_fall_s, '{vdd}', 0)})"),
        *pin("tdl", f"pwl(0 0 {edge(lsb_rise_s, 0, '{vdd}')})"),
    ]


def test_port_reads(reads_s):
    """Control lines that print x_p - x_n in state A, after bit 5 falls and after the LSB side rises."""
    return [
        "let xd = v(xadc.xcore.x_p) - v(xadc.xcore.x_n)",
        *[f"meas tran read_{name} find xd at={time_s:.4e}" for name, time_s in zip(("a", "msb", "b"), reads_s)],
        "print read_a read_msb read_b",
    ]


def test_port_adc_line(trim_load, trim_bits):
    """The converter with the test port on ten, ttop, td6 (bit 5) and tdl (bits 4 to 0 and e)."""
    return ("xadc vin_p vin_n vrefp vrefn clk rst_n " + trim_load + " " + " ".join(trim_bits) +
            f" low ten ttop low low low low td6 tdl tdl tdl tdl tdl tdl {OUTPUT_PINS} vdd 0 tapir_adc")


RESET = """.param tr={14.25/fclk}
vrst rst_src 0 pwl(0 0 {tr} 0 {tr+200p} {vdd})
rrst rst_src rst_n 50
xpin_rst_n rst_n 0 cparasitic c=1p"""


def timed(command, folder, log_path):
    """Run a command in folder with its output in log_path.

    Returns its exit code and the resource use of that process and its
    children alone, so runs may go side by side in threads.
    """
    with open(log_path, "w") as stream:
        process = subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage


# A d_cosim library that cannot be loaded leaves the controller out, and
# ngspice goes on with its outputs at zero.
FAILURES = re.compile(r"^\s*(Error|error:)|Timestep too small|aborted|Cannot open shared library|failed to load")


def failures(log):
    """Lines of an ngspice log that show the run failed."""
    return [line for line in log.split("\n") if FAILURES.search(line)]


def run(folder, name, text):
    """Run a deck in its folder; the log ends with the CPU time of ngspice.

    The CPU time is that of this ngspice process alone, so runs may go side
    by side in threads.
    """
    path = folder / f"{name}.sp"
    path.write_text(text)
    log_path = folder / f"{name}.log"
    returncode, usage = timed(["ngspice", "-b", path.name], folder, log_path)
    log = log_path.read_text() + f"\nngspice_cpu_s = {usage.ru_utime:.1f}\n"
    log_path.write_text(log)
    bad = failures(log)
    if returncode or bad:
        raise measure.MeasureError(f"ngspice failed on {name}: {(bad or ['exit code %d' % returncode])[0]}")
    return log


def trim_code_lines(at_s):
    """Control lines that print the trim code held at at_s."""
    return [
        "let half = v(par_vdd)[0] / 2",
        *[f"meas tran trim_b{bit} find v(xadc.xcore.trim{bit}) at={at_s:.4e}" for bit in range(TRIM_BITS)],
        "let trim_code = " + " + ".join(f"{2 ** bit}*(trim_b{bit} gt half)" for bit in range(TRIM_BITS - 1, -1, -1)),
        "print trim_code"]


def trim_code_after_done_lines(delay_s=20e-9, after=None):
    """Control lines that print the trim code delay_s after cal_done first rises.

    The fit settles trim only at that edge, so a run in which cal_done never
    rises leaves done_at undefined and the lines after it fail. after names a
    vector that holds the time from which the rise is looked for.
    """
    start = f" from=$&{after}" if after else ""
    return [
        "let half = v(par_vdd)[0] / 2",
        f"meas tran done_at when v(cal_done)=$&half rise=1{start}",
        f"let trim_at = done_at + {delay_s:.4e}",
        *[f"meas tran trim_b{bit} find v(xadc.xcore.trim{bit}) at=$&trim_at" for bit in range(TRIM_BITS)],
        "let trim_code = " + " + ".join(f"{2 ** bit}*(trim_b{bit} gt half)" for bit in range(TRIM_BITS - 1, -1, -1)),
        "print done_at trim_code"]


def preloaded_trim_lines():
    """Control lines that print the trim code just after the first edge of a preloaded run."""
    return [line.replace("trim_code", "preloaded_trim") for line in trim_code_lines(PRELOADED_TRIM_CHECK_S)]


def check_preloaded(log, trim_code):
    """A preloaded run fails unless trim took trim_in at its first edge."""
    found = int(round(printed(log, "preloaded_trim")))
    if found != trim_code:
        raise measure.MeasureError(f"trim reads {found} after the first edge, {trim_code} was preloaded")
    return found


def printed(log, name):
    """The last value that a run printed under a name."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise measure.MeasureError(f"the run printed no {name}")
    return float(found[-1])


def read_codes(path):
    """Codes and valid strobes of a run that wrote CODE_VECTORS."""
    table = measure.read_wrdata(path, ["valid", "cal_done", *BITS])
    return measure.codes_at_strobes(table, BITS)


def command(main):
    """Run a bench script's main; a failed measurement exits 1 with its reason."""
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


# ------------------------------------------------------------------------------
# One calibration a corner for the benches of one signoff run
# ------------------------------------------------------------------------------

# The controller library that the decks load by path, whose contents a
# deck's text does not show
COSIM_LIBRARY = ROOT / "build" / "rtl" / "tapir_ctrl_cosim.so"


def shared_folder(name):
    """A folder that every command bench of this signoff run at this corner sees.

    signoff gives a bench at a corner the folder .../BENCH/CORNER, so
    .../NAME/CORNER lies beside it for every bench of the same run.
    """
    own = Path(os.environ["SIGNOFF_DIR"])
    folder = own.parent.parent / name / own.name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def without_comments(netlist):
    """A netlist's bytes without its comment lines, which signoff heads with the bench's name."""
    return b"\n".join(line for line in netlist.split(b"\n") if not line.lstrip().startswith(b"*"))


def key_of(parts):
    """The hash of a run's inputs, each given as bytes and hashed on its own."""
    key = hashlib.sha256()
    for part in parts:
        key.update(hashlib.sha256(part).digest())
    return key.hexdigest()


def shared_run(folder, name, make_deck, read):
    """Run one deck once for every bench of a signoff run that asks for it.

    Under a lock on folder, the first bench copies its corner header and
    netlist there, writes make_deck(header, netlist), runs it and stores
    read(folder, log) with a key: the hash of the deck, of both copies without
    their comment lines and of the controller library. A bench that comes later with the same key waits
    for the lock and takes the stored result; any other key runs the deck
    again. A failed run stores nothing, so the next bench runs it again and
    fails in its turn. Returns the stored result and whether this bench ran
    the deck.
    """
    inputs = {"header.spice": Path(os.environ["SIGNOFF_HEADER"]).read_bytes(),
              "cells.spice": Path(os.environ["SIGNOFF_NETLIST"]).read_bytes()}
    text = make_deck(folder / "header.spice", folder / "cells.spice")
    key = key_of([text.encode(), *map(without_comments, inputs.values()), COSIM_LIBRARY.read_bytes()])
    stored = folder / f"{name}.json"
    with open(folder / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            found = json.loads(stored.read_text())
            if found.get("key") == key:
                return found["result"], False
            stored.unlink()
        for file_name, data in inputs.items():
            (folder / file_name).write_bytes(data)
        result = read(folder, run(folder, name, text))
        stored.write_text(json.dumps({"key": key, "result": result}))
        return result, True


# ------------------------------------------------------------------------------
# Runs stored for later signoff runs of the same tree
# ------------------------------------------------------------------------------

# A block run that depends on a few cells only, such as a lone comparator's
# offset ramp, gives the same log whatever else the netlist holds. Such runs
# are stored here under a key of all that they read, so that a later run of
# the same deck on the same cells, in a planted fault's copy of the tree for
# one, takes the stored log and files in place of simulating again.
STORE = ROOT / "build" / "stored_runs"
USED_FILE = re.compile(r"^\s*\.(?:lib|include)\s+[\"']?([^\s\"']+)", re.I | re.M)


def subcircuits(text):
    """Each .subckt block of a netlist under its lower-case name, as logical lines, and the lines outside them."""
    blocks, outside, current = {}, [], None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise measure.MeasureError(f"a .subckt line inside {current} or without a name: {line!r}")
            current = words[1]
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if words[0] == ".ends":
                current = None
        else:
            outside.append(line)
    if current is not None:
        raise measure.MeasureError(f".subckt {current} has no .ends")
    return blocks, outside


def instantiated(lines):
    """Lower-case names of the subcircuits that X lines call, outside .control blocks."""
    names, control = [], False
    for line in lines:
        word = line.split()[0].lower()
        control = (control or word == ".control") and word != ".endc"
        if not control and word[0] == "x":
            names.append(instance_parts(line.split())[1])
    return names


def cells_for(netlist_text, deck_text):
    """The netlist cut to the subcircuits that a deck calls, those that they call in turn, and its other lines."""
    blocks, outside = subcircuits(netlist_text)
    wanted, queue = set(), instantiated(logical_lines(deck_text))
    while queue:
        name = queue.pop()
        if name in blocks and name not in wanted:
            wanted.add(name)
            queue += instantiated(blocks[name][1:])
    kept = [line for name, block in blocks.items() if name in wanted for line in block]
    return "\n".join(outside + kept) + "\n"


def file_stamp(path):
    """A file's path, size and modification time, which stand for a tool or model file that a key covers."""
    found = os.stat(path)
    return f"{Path(path).resolve()} {found.st_size} {found.st_mtime_ns}"


def run_key(text, cells):
    """The key of a deck that includes cells.spice from its folder.

    It covers the deck, the cells, ngspice's start-up file less its source
    path (the tree's own place), the ngspice binary and every model file,
    start-up library and .osdi that the deck or the start-up file names.
    """
    start = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    start_lines = [line for line in start.read_text().splitlines() if "sourcepath" not in line]
    named = [name for name in USED_FILE.findall(text) if name != "cells.spice"]
    named += [line.split(None, 1)[1].strip("'\"") for line in start_lines if line.startswith("osdi ")]
    for name in named:
        if not Path(name).is_absolute():
            raise measure.MeasureError(f"a stored run reads {name} by a relative path, which its key cannot cover")
    binary = shutil.which("ngspice")
    if binary is None:
        raise measure.MeasureError("no ngspice on the PATH")
    return key_of([part.encode() for part in [text, cells, *start_lines, file_stamp(binary), *map(file_stamp, named)]])


def stored_run(folder, name, text, outputs):
    """run() on a deck that reads cells.spice from its folder, or the stored log and outputs of the same run.

    The deck names cells.spice by that bare name; it is written from the
    corner's netlist, cut to the cells that the deck calls. outputs are the
    files that the run writes and its reader needs. Returns the log and
    whether it was stored before. A failed run stores nothing.
    """
    cells = cells_for(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), text)
    (folder / "cells.spice").write_text(cells)
    key = run_key(text, cells)
    place = STORE / key
    if (place / f"{name}.log").exists() and all((place / output).exists() for output in outputs):
        (folder / f"{name}.sp").write_text(text)
        for file_name in [f"{name}.log", *outputs]:
            (folder / file_name).write_bytes((place / file_name).read_bytes())
        return (folder / f"{name}.log").read_text(), True
    log = run(folder, name, text)
    for output in outputs:
        if not (folder / output).exists():
            raise measure.MeasureError(f"{name} wrote no {output}")
    STORE.mkdir(parents=True, exist_ok=True)
    temporary = STORE / f".{key}.{os.getpid()}.{threading.get_ident()}"
    temporary.mkdir()
    for file_name in [f"{name}.log", *outputs]:
        (temporary / file_name).write_bytes((folder / file_name).read_bytes())
    try:
        temporary.rename(place)
    except OSError:
        shutil.rmtree(temporary)
    return log, False
