"""Logic bench: wake_seq in Icarus under ngspice, around the front end's model."""

import bisect
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .waveform import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "wake_seq.sv"
COSIM_WRAPPER = ROOT / "benches" / "logic" / "wake_seq_cosim.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "wake_seq_reset_tb.sv"
MODEL = ROOT / "model" / "romtia_afe.va"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" \
    / "sg13g2_stdcell" / "verilog"
KIT_CELLS = KIT_VERILOG / "sg13g2_stdcell.v"
KIT_PRIMITIVES = KIT_VERILOG / "sg13g2_udp.v"
CELLS = ["sg13g2_and2_2", "sg13g2_lgcp_1"]

VDD = 1.2
PERIOD = 8.0
LAUNCH = 0.4
LATE_LAUNCH = 2.0
EDGE = 0.1
PHOTOCURRENT = 20e-6

MAX_LATENCY = 0.3
FULL_PULSE = 1.0
EDGE_TOLERANCE = 0.3
WAKE_MIN = 30.0
WAKE_MAX = 4 * PERIOD + 0.5
SETTLE_TOLERANCE = 0.05

SIGNALS = ["clk", "rst_n", "pd_req", "start_req", "pd", "start", "ready", "outp", "outn"]


def rise(cycle):
    return cycle * PERIOD


def fall(cycle):
    return cycle * PERIOD + PERIOD / 2


def launch(cycle, late=False):
    return rise(cycle) + (LATE_LAUNCH if late else LAUNCH)


# stimulus

class Stimulus:
    """Levels of the MAC's outputs over time, in ns, written as 100 ps PWL edges."""

    def __init__(self, **initial):
        self.changes = {name: [(0.0, level)] for name, level in initial.items()}

    def set(self, name, level, time):
        changes = self.changes[name]
        if time <= changes[-1][0] + EDGE:
            raise ValueError(f"{name} changes at {time} ns, too close to {changes[-1][0]} ns")
        if level != changes[-1][1]:
            changes.append((time, level))

    def pwl(self, name):
        points = [(0.0, self.changes[name][0][1])]
        for time, level in self.changes[name][1:]:
            before = points[-1][1]
            points += [(time - EDGE / 2, before), (time + EDGE / 2, level)]
        return " ".join(f"{time:.4f}n {level * VDD:.4g}" for time, level in points)


# expectations

@dataclass
class Record:
    """Threshold edges of each signal and the differential output, times in ns."""
    times: list
    levels: dict
    edges: dict = field(default_factory=dict)

    @classmethod
    def from_table(cls, table):
        times = [t * 1e9 for t in table["time"]]
        levels = {name: table[name] for name in SIGNALS}
        record = cls(times, levels)
        for name in SIGNALS[:7]:
            record.edges[name] = threshold_edges(times, levels[name], VDD / 2)
        return record

    def edges_between(self, name, start, stop, rising=None):
        return [(time, up) for time, up in self.edges[name]
                if start <= time <= stop and (rising is None or up == rising)]

    def level_at(self, name, time):
        earlier = [up for edge, up in self.edges[name] if edge <= time]
        if earlier:
            return earlier[-1]
        return self.value_at(name, time) > VDD / 2

    def value_at(self, name, time):
        if not self.times[0] <= time <= self.times[-1]:
            raise MeasureError(f"{time:g} ns is outside the record")
        k = max(1, bisect.bisect_left(self.times, time))
        span = self.times[k] - self.times[k - 1]
        weight = (time - self.times[k - 1]) / span if span > 0 else 1.0
        values = self.levels[name]
        return values[k - 1] + weight * (values[k] - values[k - 1])

    def peak_between(self, name, start, stop):
        first = bisect.bisect_left(self.times, start)
        last = bisect.bisect_right(self.times, stop)
        inside = self.levels[name][first:last]
        inside += [self.value_at(name, start), self.value_at(name, stop)]
        return max(inside)


def threshold_edges(times, values, level):
    edges = []
    for k in range(1, len(times)):
        before, now = values[k - 1], values[k]
        if (before < level) != (now < level):
            fraction = (level - before) / (now - before)
            edges.append((times[k - 1] + fraction * (times[k] - times[k - 1]), now >= level))
    return edges


@dataclass
class Pulse:
    """One full start pulse following a start_req edge at request (ns)."""
    request: float
    until: float

    def problems(self, record):
        requests = record.edges_between("start_req", self.request - 1.0, self.request + 1.0, True)
        if len(requests) != 1:
            return [f"{len(requests)} start_req rising edges near {self.request:.1f} ns"]
        request = requests[0][0]
        rises = record.edges_between("start", request - 1.0, self.until, True)
        if len(rises) != 1:
            return [f"{len(rises)} start pulses after start_req at {request:.2f} ns, expected one"]
        edge = rises[0][0]
        problems = []
        if not 0 <= edge - request <= MAX_LATENCY:
            problems.append(f"start {edge - request:.3f} ns after start_req at {request:.2f} ns")
        falls = record.edges_between("start", edge, self.until, False)
        width = (falls[0][0] if falls else self.until) - edge
        if width < FULL_PULSE:
            problems.append(f"start pulse at {edge:.2f} ns lasts {width:.3f} ns")
        if record.level_at("pd", edge) or record.edges_between("pd", edge, edge + FULL_PULSE, True):
            problems.append(f"pd high within {FULL_PULSE} ns of the start pulse at {edge:.2f} ns")
        return problems


@dataclass
class NoPulse:
    """start stays low, free of glitches, from start to stop (ns)."""
    start: float
    stop: float

    def problems(self, record):
        peak = record.peak_between("start", self.start, self.stop)
        if peak > VDD / 4:
            return [f"start reaches {peak:.3f} V between {self.start:.1f} and {self.stop:.1f} ns"]
        return []


@dataclass
class Edge:
    """One edge of a signal at a time (ns), and no other in the window around it."""
    name: str
    rising: bool
    at: float
    window: float = PERIOD / 2

    def problems(self, record):
        near = record.edges_between(self.name, self.at - self.window, self.at + self.window)
        direction = "rise" if self.rising else "fall"
        if len(near) != 1 or near[0][1] != self.rising:
            return [f"expected one {self.name} {direction} at {self.at:.1f} ns, found {near}"]
        if abs(near[0][0] - self.at) > EDGE_TOLERANCE:
            return [f"{self.name} {direction} at {near[0][0]:.2f} ns, expected {self.at:.1f} ns"]
        return []


@dataclass
class Level:
    """A signal holds one level from start to stop (ns)."""
    name: str
    high: bool
    start: float
    stop: float

    def problems(self, record):
        if record.edges_between(self.name, self.start, self.stop) \
                or record.level_at(self.name, self.start) != self.high:
            state = "high" if self.high else "low"
            return [f"{self.name} not held {state} from {self.start:.1f} to {self.stop:.1f} ns"]
        return []


@dataclass
class Wake:
    """ready rises 30 ns to four cycles after pd falls near pd_fall (ns), and the
    output has settled by then against its value at final (ns)."""
    pd_fall: float
    final: float

    def problems(self, record):
        falls = record.edges_between("pd", self.pd_fall - EDGE_TOLERANCE, self.pd_fall + EDGE_TOLERANCE, False)
        if len(falls) != 1:
            return [f"no single pd fall near {self.pd_fall:.1f} ns"]
        released = falls[0][0]
        readies = record.edges_between("ready", released - PERIOD, released + WAKE_MAX + PERIOD, True)
        if len(readies) != 1:
            return [f"{len(readies)} ready rises after pd fell at {released:.2f} ns"]
        ready = readies[0][0]
        problems = []
        if not WAKE_MIN <= ready - released <= WAKE_MAX:
            problems.append(f"ready {ready - released:.2f} ns after pd fell at {released:.2f} ns")
        settled = record.value_at("outp", ready) - record.value_at("outn", ready)
        final = record.value_at("outp", self.final) - record.value_at("outn", self.final)
        if final == 0 or abs(settled - final) > SETTLE_TOLERANCE * abs(final):
            problems.append(f"output {settled * 1e3:.2f} mV at ready, {final * 1e3:.2f} mV settled")
        return problems


@dataclass
class Case:
    name: str
    checks: list

    def problems(self, record):
        found = []
        for check in self.checks:
            found += check.problems(record)
        return found


# cases

def build_cases():
    """The MAC's requests and the expected outputs, case by case."""
    stimulus = Stimulus(rst_n=0, pd_req=1, start_req=0)
    cases = []

    def pulse(cycle, cycles_high=1, late=False):
        stimulus.set("start_req", 1, launch(cycle, late))
        stimulus.set("start_req", 0, launch(cycle + cycles_high))
        return Pulse(launch(cycle, late), launch(cycle + cycles_high) + 1.0)

    # first start after reset and wake-up
    stimulus.set("rst_n", 1, launch(2))
    stimulus.set("pd_req", 0, launch(4))
    cases.append(Case("first_start_after_reset", [
        Level("pd", True, 1.0, fall(4) - 1.0),
        NoPulse(0.0, launch(10) - 0.2),
        Edge("pd", False, fall(4)),
        Wake(fall(4), launch(20)),
        pulse(10),
    ]))

    # no clock latency, early and late in the cycle, and shorter than a cycle
    early = pulse(13)
    late = pulse(16, late=True)
    stimulus.set("start_req", 1, launch(18))
    stimulus.set("start_req", 0, launch(18) + 3.0)
    short = Pulse(launch(18), launch(19))
    cases.append(Case("start_latency", [early, late]))
    cases.append(Case("short_start_request", [short]))

    # pd_req and start_req on the same edge: the pulse completes, pd follows
    stimulus.set("pd_req", 1, launch(22))
    same_edge = pulse(22, cycles_high=2)
    cases.append(Case("same_edge_power_down", [
        same_edge,
        Edge("pd", True, fall(22)),
        Edge("ready", False, fall(22)),
        Edge("start", False, fall(22), window=2.0),
    ]))

    # blocked after the enable falls
    stimulus.set("start_req", 1, launch(25))
    stimulus.set("start_req", 0, launch(26))
    cases.append(Case("blocked_in_power_down", [
        Level("pd", True, fall(22) + 0.5, launch(30)),
        NoPulse(fall(22) + 0.5, launch(30) - 0.2),
    ]))

    # start_req rises before pd falls: no start until a low sample after pd fell
    stimulus.set("pd_req", 0, launch(30))
    stimulus.set("start_req", 1, launch(30))
    stimulus.set("start_req", 0, launch(33))
    cases.append(Case("start_before_wake", [
        Edge("pd", False, fall(30)),
        NoPulse(launch(30) - 1.0, launch(35) - 0.2),
        Wake(fall(30), launch(38) - 1.0),
        pulse(35),
    ]))

    # start_req rises in the half cycle before the enable would lift
    stimulus.set("pd_req", 1, launch(38))
    stimulus.set("pd_req", 0, launch(44))
    stimulus.set("start_req", 1, launch(45))
    stimulus.set("start_req", 0, launch(47))
    cases.append(Case("start_at_lift", [
        Edge("pd", True, fall(38)),
        Edge("pd", False, fall(44)),
        NoPulse(launch(38), launch(48) - 0.2),
        pulse(48),
    ]))

    # start_req rises in the cycle after the enable lifted
    stimulus.set("pd_req", 1, launch(51))
    stimulus.set("pd_req", 0, launch(55))
    cases.append(Case("start_after_lift", [
        NoPulse(launch(51), launch(57) - 0.2),
        Edge("pd", False, fall(55)),
        pulse(57),
    ]))

    # start_req held high through power-down
    stimulus.set("start_req", 1, launch(61))
    stimulus.set("pd_req", 1, launch(63))
    stimulus.set("pd_req", 0, launch(70))
    stimulus.set("start_req", 0, launch(78))
    held = Pulse(launch(61), fall(63))
    cases.append(Case("start_held_through_power_down", [
        held,
        Edge("pd", True, fall(63)),
        Edge("start", False, fall(63)),
        Edge("pd", False, fall(70)),
        NoPulse(fall(63) + 0.5, launch(80) - 0.2),
        Wake(fall(70), launch(84) - 1.0),
        pulse(80),
    ]))

    # start_req low at entry, rising during power-down
    stimulus.set("pd_req", 1, launch(84))
    stimulus.set("start_req", 1, launch(87))
    stimulus.set("pd_req", 0, launch(90))
    stimulus.set("start_req", 0, launch(98))
    cases.append(Case("start_rising_in_power_down", [
        Edge("pd", True, fall(84)),
        Edge("pd", False, fall(90)),
        NoPulse(launch(84), launch(100) - 0.2),
        Wake(fall(90), launch(104) - 1.0),
        pulse(100),
    ]))

    # pd_req shorter than a cycle, between two falling edges: ignored
    stimulus.set("pd_req", 1, launch(104))
    stimulus.set("pd_req", 0, launch(104) + 3.0)
    cases.append(Case("short_power_down_request", [
        Level("pd", False, launch(104) - 1.0, launch(108)),
        Level("ready", True, launch(104) - 1.0, launch(108)),
        pulse(106),
    ]))

    # pd_req shorter than a cycle, across one falling edge: one cycle of power-down
    stimulus.set("pd_req", 1, rise(110) + 2.0)
    stimulus.set("pd_req", 0, rise(110) + 6.0)
    cases.append(Case("one_cycle_power_down", [
        Edge("pd", True, fall(110)),
        Edge("ready", False, fall(110)),
        Edge("pd", False, fall(111)),
        Wake(fall(111), launch(120)),
        pulse(113),
    ]))

    # reset in operation, with start_req high, then a request during reset
    stimulus.set("start_req", 1, launch(119))
    reset = rise(120) + 1.3
    stimulus.set("rst_n", 0, reset)
    stimulus.set("start_req", 0, launch(121))
    stimulus.set("start_req", 1, launch(123))
    stimulus.set("start_req", 0, launch(124))
    stimulus.set("rst_n", 1, launch(126))
    cases.append(Case("reset_in_operation", [
        Pulse(launch(119), reset),
        Edge("pd", True, reset),
        Edge("ready", False, reset),
        Edge("start", False, reset),
        NoPulse(reset + 0.5, launch(132) - 0.2),
        Edge("pd", False, fall(126)),
        Wake(fall(126), launch(136)),
        pulse(132),
    ]))

    # power-down again in the first cycle after a wake-up, whose falling edge is
    # the first one the gated registers see
    stimulus.set("pd_req", 1, launch(138))
    stimulus.set("pd_req", 0, launch(142))
    stimulus.set("pd_req", 1, launch(143))
    stimulus.set("start_req", 1, launch(144))
    stimulus.set("start_req", 0, launch(145))
    stimulus.set("pd_req", 0, launch(147))
    cases.append(Case("power_down_right_after_wake", [
        Edge("pd", False, fall(142)),
        Edge("pd", True, fall(143)),
        Level("ready", False, fall(138) + 0.5, fall(151) - 1.0),
        NoPulse(launch(138), launch(149) - 0.2),
        Edge("pd", False, fall(147)),
        Wake(fall(147), launch(153)),
        pulse(149),
    ]))

    # pd_req rising and falling while clk is low, with the clock gate's latch open
    stimulus.set("pd_req", 1, fall(154) + 1.0)
    stimulus.set("start_req", 1, launch(157))
    stimulus.set("start_req", 0, launch(158))
    stimulus.set("pd_req", 0, fall(160) + 1.0)
    cases.append(Case("power_down_request_in_latch_window", [
        Level("pd", False, launch(152), fall(155) - 0.5),
        Edge("pd", True, fall(155)),
        Edge("ready", False, fall(155)),
        NoPulse(fall(155) + 0.5, launch(163) - 0.2),
        Edge("pd", False, fall(161)),
        Wake(fall(161), launch(168)),
        pulse(163),
    ]))

    # reset asserted and released in power-down, with the clock gated and start_req high
    stimulus.set("pd_req", 1, launch(168))
    stimulus.set("start_req", 1, launch(170))
    stimulus.set("rst_n", 0, fall(172) + 1.3)
    stimulus.set("rst_n", 1, launch(175))
    stimulus.set("start_req", 0, launch(177))
    stimulus.set("pd_req", 0, launch(179))
    cases.append(Case("reset_while_gated", [
        Edge("pd", True, fall(168)),
        Level("pd", True, fall(168) + 0.5, fall(179) - 0.5),
        Level("ready", False, fall(168) + 0.5, fall(183) - 1.0),
        NoPulse(fall(168) + 0.5, launch(182) - 0.2),
        Edge("pd", False, fall(179)),
        Wake(fall(179), launch(187)),
        pulse(182),
    ]))

    return stimulus, cases, rise(190)


# judging

def judge(table, cases):
    """Names and problems of the failed cases."""
    record = Record.from_table(table)
    failed = []
    for case in cases:
        problems = case.problems(record)
        if problems:
            failed.append((case.name, problems))
    return failed


def read_record(path, stop):
    table = read_table(path, SIGNALS)
    if table["time"][-1] * 1e9 < stop - 1.0:
        raise MeasureError(f"{path}: record ends at {table['time'][-1] * 1e9:.1f} ns, before {stop:.1f} ns")
    return table


# simulation

DECK = """\
* wake_seq around the front-end model
.param vsupply={vdd}
vdd vdd 0 {{vsupply}}
vss vss 0 0

* the MAC's clock and requests
vclk clk_source 0 pulse(0 {{vsupply}} {clock_delay}n {edge}n {edge}n {clock_high}n {period}n)
vrst rst_n_source 0 pwl({rst_n})
vpd_req pd_req_source 0 pwl({pd_req})
vstart_req start_req_source 0 pwl({start_req})
rclk clk_source clk 100
rrst rst_n_source rst_n 100
rpd_req pd_req_source pd_req 100
rstart_req start_req_source start_req 100

* wake_seq in Icarus
* The bridges' default delay is 1 ns, so every bridge and the cosimulation
* are given 1 ps. The input bridge has one threshold, because a clock passing
* through x on its way from 1 to 0 gives Verilog two falling edges.
aadc [clk rst_n pd_req start_req] [d_clk d_rst_n d_pd_req d_start_req] to_logic
adut [d_clk d_rst_n d_pd_req d_start_req] [d_pd d_start d_ready] wake_seq
adac [d_pd d_start d_ready] [pd_drive start_drive ready] to_analog
.model to_logic adc_bridge in_low={{0.5*vsupply}} in_high={{0.5*vsupply}} rise_delay=1p fall_delay=1p
.model wake_seq d_cosim simulation="ivlng" sim_args=["wake_seq.vvp"] delay=1p
.model to_analog dac_bridge out_low=0 out_high={{vsupply}} t_rise={edge}n t_fall={edge}n
rpd pd_drive pd 100
rstart start_drive start 100

* front end
ipd 0 iin dc {photocurrent}
cpd iin 0 0.5p
vvgain vgain_source 0 0
rvgain vgain_source vgain 200
vtrack track_source 0 0
rtrack track_source track 100
nafe iin outp outn vgain start track pd vdd vss romtia_afe
.model romtia_afe romtia_afe_va
cloadp outp 0 150f
cloadn outn 0 150f

.control
set num_threads=1
pre_osdi romtia_afe.osdi
tran 10p {stop}n 0 20p
set wr_singlescale
set wr_vecnames
wrdata logic.txt {vectors}
quit
.endc
.end
"""


def kit_cell_models(cells, source=KIT_CELLS, primitives=KIT_PRIMITIVES):
    """The kit's Verilog of the listed cells and of the primitives they use.
    Icarus can't read the whole file (its ifnone edge paths), so the modules are
    cut out of it."""
    text = Path(source).read_text()
    models = ["`timescale 1ns / 10ps"]
    for cell in cells:
        begin = text.find(f"module {cell} ")
        if begin < 0:
            raise MeasureError(f"{cell} not in {source}")
        end = text.find("endmodule", begin)
        models.append(text[begin:end + len("endmodule")])

    used = set()
    for model in models[1:]:
        used |= set(re.findall(r"^\s*(ihp_\w+)\s*\(", model, re.MULTILINE))
    if used:
        library = Path(primitives).read_text()
        for name in sorted(used):
            found = re.search(rf"^primitive {name} .*?^endprimitive", library, re.MULTILINE | re.DOTALL)
            if not found:
                raise MeasureError(f"primitive {name} not in {primitives}")
            models.append(found.group(0))
    return "\n\n".join(models) + "\n"


def run(command, folder, log):
    with open(Path(folder) / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(map(str, command))} failed, see {log}")
    return (Path(folder) / log).read_text()


def reset_test(folder):
    """Outputs left unknown after reset, from the Icarus reset test."""
    run(["iverilog", "-g2012", "-o", "reset.vvp", str(RTL), str(RESET_BENCH), "cells.v"],
        folder, "reset_compile.log")
    log = run(["vvp", "-n", "reset.vvp"], folder, "reset.log")
    counts = [line.split("=")[1] for line in log.splitlines()
              if line.startswith("logic.reset_unknown =")]
    if len(counts) != 1:
        raise MeasureError("the reset test printed no count of unknown outputs")
    return int(counts[0])


def write_deck(folder, stimulus, stop):
    deck = DECK.format(
        vdd=VDD, edge=EDGE, period=PERIOD, clock_delay=PERIOD - EDGE / 2,
        clock_high=PERIOD / 2 - EDGE, stop=stop, photocurrent=PHOTOCURRENT,
        rst_n=stimulus.pwl("rst_n"), pd_req=stimulus.pwl("pd_req"),
        start_req=stimulus.pwl("start_req"),
        vectors=" ".join(f"v({name})" for name in SIGNALS))
    (Path(folder) / "logic.sp").write_text(deck)


def header_names():
    return {f"v({name})": name for name in SIGNALS}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp", "openvaf", "ngspice"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the PATH")
    if not MODEL.is_file():
        raise MeasureError(f"{MODEL} is missing")

    (folder / "cells.v").write_text(kit_cell_models(CELLS))
    unknown = reset_test(folder)

    run(["openvaf", str(MODEL), "-o", "romtia_afe.osdi"], folder, "openvaf.log")
    run(["iverilog", "-g2012", "-o", "wake_seq.vvp", str(COSIM_WRAPPER), str(RTL), "cells.v"],
        folder, "logic_compile.log")
    stimulus, cases, stop = build_cases()
    write_deck(folder, stimulus, stop)
    log = run(["ngspice", "-b", "logic.sp"], folder, "logic.log")
    if "error" in log.lower():
        raise MeasureError("ngspice reported an error, see logic.log")

    text = (folder / "logic.txt").read_text() if (folder / "logic.txt").is_file() else ""
    for vector, name in header_names().items():
        text = text.replace(vector, name, 1)
    (folder / "logic_record.txt").write_text(text)
    table = read_record(folder / "logic_record.txt", stop)
    failed = judge(table, cases)

    for case in cases:
        problems = dict(failed).get(case.name)
        print(f"case {case.name}: {'failed' if problems else 'passed'}")
        for problem in problems or []:
            print(f"    {problem}")
    print(f"failures = {len(failed)}")
    print(f"reset_unknown = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"logic bench failed: {error}")
        sys.exit(1)
