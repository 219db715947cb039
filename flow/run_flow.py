# ==============================================================================
# run_flow.py : stock OpenROAD flow of tapir_ctrl and its figures
# ==============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"

DESIGN = "tapir_ctrl"
PLATFORM = "ihp-sg13g2"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ":  "sg13g2_stdcell_typ_1p20V_25C.lib",
}
TIMED_CORNERS = ("slow", "fast")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report reading
# ------------------------------------------------------------------------------

def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def one_number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one match, found {len(found)}")
    return float(found[0])


def count(pattern, text, what):
    value = one_number(pattern, text, what)
    if value != int(value) or value < 0:
        raise FlowError(f"{what}: {value} is not a count")
    return int(value)


def route_drc(report, log):
    """Violations left by the detailed router.

    The report lists one marker a violation and is empty when there is none,
    so its count must agree with the router's last summary line.
    """
    markers = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    summaries = re.findall(r"Number of violations = (\d+)", log)
    if not summaries:
        raise FlowError("no violation summary in the detailed routing log")
    if int(summaries[-1]) != markers:
        raise FlowError(f"routing report holds {markers} markers, its log says {summaries[-1]}")
    return markers


def klayout_drc(database, log):
    """Errors of the kit's minimal KLayout deck, from its database and log."""
    if "<report-database>" not in database or "</report-database>" not in database:
        raise FlowError("KLayout DRC database is incomplete")
    items = len(re.findall(r"<item>", database))
    total = count(r"^Number of DRC errors: (\d+)\s*$", log, "KLayout DRC total")
    if items != total:
        raise FlowError(f"KLayout DRC database holds {items} items, its log says {total}")
    return items


def timing(log):
    """Slacks and electrical violations of one corner's STA session."""
    return {
        "setup": one_number(rf"^worst slack max {NUMBER}\s*$", log, "setup slack"),
        "hold": one_number(rf"^worst slack min {NUMBER}\s*$", log, "hold slack"),
        "slew": count(r"^max slew violation count (\d+)\s*$", log, "max slew violations"),
        "capacitance": count(r"^max cap violation count (\d+)\s*$", log, "max capacitance violations"),
        "fanout": count(r"^max fanout violation count (\d+)\s*$", log, "max fanout violations"),
        "antenna": count(r"Found (\d+) net violations\.", log, "antenna violations"),
    }


def power_uw(log):
    """Total power of the report_power table, in uW."""
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", log, re.MULTILINE)
    if len(rows) != 1:
        raise FlowError(f"power: expected one total row, found {len(rows)}")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0])
    except ValueError:
        raise FlowError(f"power: total row {rows[0]} is not numeric") from None
    if not total > 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"power: total {total} W does not add up")
    return total * 1e6


def worst(corners, key):
    return min(corners[name][key] for name in corners)


def most(corners, key):
    return max(corners[name][key] for name in corners)


def summary(routing, drc, corners, power):
    """Figures of the bench, each corner and the worst of them."""
    electrical = sum(corners[name][key] for name in corners for key in ("slew", "capacitance", "fanout"))
    antenna = most(corners, "antenna")
    figures = {
        "route_drc_violations": routing,
        "klayout_drc_violations": drc,
        "antenna_violations": antenna,
        "electrical_violations": electrical,
        "violations": routing + drc + antenna + electrical,
    }
    for name in corners:
        figures[f"setup_slack_{name}_ns"] = corners[name]["setup"]
        figures[f"hold_slack_{name}_ns"] = corners[name]["hold"]
    figures["setup_slack_ns"] = worst(corners, "setup")
    figures["hold_slack_ns"] = worst(corners, "hold")
    figures["power_uw"] = power
    return figures


# ------------------------------------------------------------------------------
# STA sessions on the routed design
# ------------------------------------------------------------------------------

# The fanout count crashes OpenROAD unless report_check_types has looked at
# fanout first in the same session.
STA_TCL = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
check_antennas
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
"""

# Vectorless activity: comp is taken to change every other cycle, the reset,
# trim and test inputs to hold, and OpenSTA carries that through the logic.
POWER_TCL = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.0
set_power_activity -input_ports [get_ports comp] -activity 0.5
report_power -digits 4
"""


def openroad(name, template, results, platform, folder):
    script = folder / f"{name}.tcl"
    script.write_text(template.format(
        odb=results / "6_final.odb",
        spef=results / "6_final.spef",
        sdc=SDC,
        liberty=platform / "lib" / LIBERTY["typ" if name == "power" else name],
    ))
    done = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\[ERROR|^Error:|Signal \d+ received", log, re.MULTILINE):
        raise FlowError(f"openroad session {name} failed, see {folder / (name + '.log')}")
    return log


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def flow_home():
    home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (home / "Makefile").is_file() \
            or not (home / "platforms" / PLATFORM / "config.mk").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow with the ihp-sg13g2 platform")
    return home


def run_stock_flow(home):
    for folder in ("logs", "objects", "reports", "results", "sta"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               "NUM_CORES=1", "finish"]
    with open(WORK / "flow.log", "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        tail = (WORK / "flow.log").read_text().splitlines()[-30:]
        raise FlowError("stock flow failed:\n" + "\n".join(tail))


def run_klayout_drc(home, results, folder):
    """The platform's minimal deck on the final GDS, without density rules.

    Density is a rule of the whole chip, where fill is placed, so the deck's
    global density checks are left out for the block.
    """
    database = folder / "drc.lyrdb"
    database.unlink(missing_ok=True)
    command = ["klayout", "-b", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={database}",
               "-rd", "densityRules=false", "-rd", "threads=1",
               "-r", str(home / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc")]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / "drc.log").write_text(log)
    if done.returncode != 0:
        raise FlowError(f"KLayout DRC failed, see {folder / 'drc.log'}")
    return klayout_drc(read_report(database), log)


def main():
    start = time.time()
    try:
        home = flow_home()
        run_stock_flow(home)

        results = WORK / "results" / PLATFORM / DESIGN / "base"
        reports = WORK / "reports" / PLATFORM / DESIGN / "base"
        logs = WORK / "logs" / PLATFORM / DESIGN / "base"
        platform = home / "platforms" / PLATFORM
        sta = WORK / "sta"
        sta.mkdir(exist_ok=True)

        routing = route_drc(read_report(reports / "5_route_drc.rpt"), read_report(logs / "5_2_route.log"))
        drc = run_klayout_drc(home, results, sta)
        corners = {name: timing(openroad(name, STA_TCL, results, platform, sta)) for name in TIMED_CORNERS}
        power = power_uw(openroad("power", POWER_TCL, results, platform, sta))
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow run: {time.time() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")

    for name, value in summary(routing, drc, corners, power).items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name == "power_uw":
            print(f"{name} = {value:.2f}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
