# ==============================================================================
# decks.py : whole-circuit decks written and run by the command benches
# ==============================================================================

import os
import re
import resource
import subprocess
from pathlib import Path

from model import measure

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def project_text(relative):
    text = (ROOT / relative).read_text()
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)


def deck(title, stimulus, control):
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        project_text("spice/tapir_core.spice"),
        project_text("bench/supplies.inc"),
        stimulus,
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


def adc_line(trim_load, trim_bits):
    return ("xadc vin_p vin_n vrefp vrefn clk rst_n " + trim_load + " " + " ".join(trim_bits) +
            " low low " + " ".join(["low"] * 11) +
            " q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 valid cal_done vdd 0 tapir_adc")


def preload_lines(trim_code):
    """trim_load high and the trim inputs at a code, each through its pin."""
    lines = ["vtl tl_src 0 {vdd}", "rtl tl_src tload 50", "xpin_tload tload 0 cparasitic c=1p"]
    for bit in range(5):
        level = "{vdd}" if trim_code >> bit & 1 else "0"
        lines += [f"vti{bit} ti{bit}_src 0 {level}", f"rti{bit} ti{bit}_src ti{bit} 50",
                  f"xpin_ti{bit} ti{bit} 0 cparasitic c=1p"]
    return "\n".join(lines)


RESET = """.param tr={14.25/fclk}
vrst rst_src 0 pwl(0 0 {tr} 0 {tr+200p} {vdd})
rrst rst_src rst_n 50
xpin_rst_n rst_n 0 cparasitic c=1p"""


def run(folder, name, text):
    """Run a deck in its folder; the log ends with the CPU time of ngspice."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = done.stdout + done.stderr + f"\nngspice_cpu_s = {cpu:.1f}\n"
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(r"^\s*(Error|error:)|Timestep too small|aborted", line)]
    if done.returncode or bad:
        raise measure.MeasureError(f"ngspice failed on {name}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log
