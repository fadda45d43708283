"""Route violations and slack of wake_seq after the stock OpenROAD flow."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .waveform import MeasureError

PLATFORM = "ihp-sg13g2"
DESIGN = "wake_seq"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
START_GATE = ("start_gate", "sg13g2_and2_2")

STA = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_timing_derate -early {early}
set_timing_derate -late {late}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
foreach net {{start_req start}} {{
  puts "pins of $net: [lmap pin [get_pins -of_objects [get_nets $net]] {{get_full_name $pin}}]"
}}
puts "start gate: [get_property [get_cells {gate}] ref_name]"
report_checks -from [get_ports start_req] -to [get_ports start] -format full -digits 4
"""


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    work = Path(work)
    return work / "logs" / tail, work / "reports" / tail, work / "results" / tail


def route_violations(log_text, report_text):
    """Violations left by detailed routing: its last count in the log, which the
    DRC report must agree with."""
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts or "Complete detail routing" not in log_text:
        raise MeasureError("the detailed routing log has no final violation count")
    logged = int(counts[-1])
    reported = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if logged != reported:
        raise MeasureError(f"routing log counts {logged} violations, its report {reported}")
    return logged


def parse_sta(text):
    """Setup and hold slack (ns), and the start path as routed."""
    found = {}
    for check in ("max", "min"):
        values = re.findall(rf"^worst slack {check} (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise MeasureError(f"OpenSTA printed {len(values)} worst {check} slacks")
        try:
            found[check] = float(values[0])
        except ValueError:
            raise MeasureError(f"unreadable {check} slack {values[0]!r}") from None

    pins = {}
    for net in ("start_req", "start"):
        lines = re.findall(rf"^pins of {net}: (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise MeasureError(f"no pin list of net {net}")
        pins[net] = lines[0].split()
    gates = re.findall(r"^start gate: (\S+)$", text, re.MULTILINE)

    gate, cell = START_GATE
    if gates != [cell]:
        raise MeasureError(f"start gate is {gates}, expected {cell}")
    if pins["start"] != [f"{gate}/X"] or f"{gate}/A" not in pins["start_req"]:
        raise MeasureError(f"start path is not one gate: {pins}")
    return {"setup": found["max"], "hold": found["min"]}


def slack(results, corner, folder):
    liberty = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    script = Path(folder) / f"sta_{corner}.tcl"
    script.write_text(STA.format(liberty=liberty, results=results, early=DERATE_EARLY,
                                 late=DERATE_LATE, gate=START_GATE[0]))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    (Path(folder) / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "[ERROR" in result.stdout + result.stderr:
        raise MeasureError(f"OpenSTA failed at the {corner} corner, see sta_{corner}.log")
    return parse_sta(result.stdout)


def main(work):
    logs, reports, results = folders(work)
    for path in (logs / "5_2_route.log", reports / "5_route_drc.rpt",
                 results / "6_final.odb", results / "6_final.sdc", results / "6_final.spef"):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")

    violations = route_violations((logs / "5_2_route.log").read_text(),
                                  (reports / "5_route_drc.rpt").read_text())
    figures = {"route_violations": violations}
    for corner in ("slow", "fast"):
        slacks = slack(results, corner, work)
        figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold"]

    print(f"start path: start_req to start through {START_GATE[0]} ({START_GATE[1]}) alone")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]))
    except (MeasureError, OSError, KeyError, IndexError) as error:
        print(f"flow check failed: {error}")
        sys.exit(1)
