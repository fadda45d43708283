import math

import pytest

from romtia_measure import logic
from romtia_measure.waveform import MeasureError

STEP = 0.05


def level_at(changes, time):
    level = changes[0][1]
    for when, value in changes:
        if when <= time:
            level = value
    return level


def reference(stimulus, stop, latency=0.05, wake_cycles=4, lift_after_pd=True, tau=5.0,
              gate="pd"):
    """Output changes of wake_seq as the rules describe it, times in ns. gate names
    what the clock gate's latch takes while clk is low: "pd" (the design), "pd_req",
    "pd_late" (pd over two cycles) or None for no gate."""
    inputs = stimulus.changes
    resets = [when for when, value in inputs["rst_n"] if value == 0]
    pd, enable, ready, count = 1, 0, 0, 0
    latched = [0, 0]
    outputs = {"pd": [(0.0, 1)], "enable": [(0.0, 0)], "ready": [(0.0, 0)]}

    def change(name, value, when):
        if outputs[name][-1][1] != value:
            outputs[name].append((when, value))

    cycles = range(int(stop / logic.PERIOD) + 1)
    events = sorted([(logic.fall(k), "clock") for k in cycles]
                    + [(logic.rise(k), "latch") for k in cycles]
                    + [(when, "reset") for when in resets])
    for when, kind in events:
        if kind == "latch":
            source = level_at(inputs["pd_req"], when) if gate == "pd_req" else pd
            latched = [latched[1], 0 if source else 1]
            continue
        if kind == "reset" or level_at(inputs["rst_n"], when) == 0:
            pd, enable, ready, count = 1, 0, 0, 0
        else:
            pd_req = level_at(inputs["pd_req"], when)
            start_req = level_at(inputs["start_req"], when)
            old_pd = pd
            pd = pd_req
            if gate is None or (latched[1] if gate != "pd_late" else latched[0] and latched[1]):
                if pd_req:
                    enable = 0
                elif (not old_pd or not lift_after_pd) and not start_req:
                    enable = 1
                if pd_req or old_pd:
                    count, ready = 0, 0
                elif count != wake_cycles - 1:
                    count += 1
                else:
                    ready = 1
        for name, value in (("pd", pd), ("enable", enable), ("ready", ready)):
            change(name, value, when + 0.05)

    start = [(0.0, 0)]
    times = sorted({when for when, _ in inputs["start_req"]} | {when for when, _ in outputs["enable"]})
    for when in times:
        value = level_at(inputs["start_req"], when) and level_at(outputs["enable"], when)
        if start[-1][1] != value:
            start.append((when + latency, value))

    clock = [(0.0, 0)]
    for k in range(1, int(stop / logic.PERIOD) + 1):
        clock += [(logic.rise(k), 1), (logic.fall(k), 0)]
    return {"clk": clock, "rst_n": inputs["rst_n"], "pd_req": inputs["pd_req"],
            "start_req": inputs["start_req"], "pd": outputs["pd"], "start": start,
            "ready": outputs["ready"], "tau": tau}


def ramp(changes, time):
    """A level with 100 ps edges centred on each change, in volts."""
    value = changes[0][1]
    for when, level in changes[1:]:
        if time >= when + logic.EDGE / 2:
            value = level
        elif time > when - logic.EDGE / 2:
            fraction = (time - when + logic.EDGE / 2) / logic.EDGE
            return (value + fraction * (level - value)) * logic.VDD
        else:
            break
    return value * logic.VDD


def table_from(waves, stop):
    count = int(round(stop / STEP)) + 1
    times = [k * STEP for k in range(count)]
    table = {"time": [t * 1e-9 for t in times]}
    for name in ("clk", "rst_n", "pd_req", "start_req", "pd", "start", "ready"):
        table[name] = [ramp(waves[name], t) for t in times]

    # output settling after each pd fall, 0.1 V differential awake
    falls = [when for when, value in waves["pd"] if value == 0]
    rises = [when for when, value in waves["pd"][1:] if value == 1]
    difference = []
    for t in times:
        awake = [when for when in falls if when <= t]
        down = [when for when in rises if when <= t]
        if awake and (not down or awake[-1] > down[-1]):
            difference.append(-0.1 * (1 - math.exp(-(t - awake[-1]) / waves["tau"])))
        else:
            difference.append(0.0)
    table["outp"] = [0.45 + d / 2 for d in difference]
    table["outn"] = [0.45 - d / 2 for d in difference]
    return table


@pytest.fixture(scope="module")
def cases():
    return logic.build_cases()


def failed_names(cases, **options):
    stimulus, checks, stop = cases
    table = table_from(reference(stimulus, stop, **options), stop)
    return {name for name, _ in logic.judge(table, checks)}


# whole bench against records with known answers

def test_rules_pass(cases):
    assert failed_names(cases) == set()
    assert failed_names(cases, gate=None) == set()


def test_lift_at_the_pd_edge_is_caught(cases):
    assert "start_at_lift" in failed_names(cases, lift_after_pd=False, gate=None)


def test_gate_from_the_request_is_caught(cases):
    assert failed_names(cases, gate="pd_req") == {"power_down_request_in_latch_window"}


def test_late_gate_is_caught(cases):
    assert {"start_after_lift", "first_start_after_reset"} <= failed_names(cases, gate="pd_late")


def test_start_latency_is_caught(cases):
    assert "start_latency" in failed_names(cases, latency=2 * logic.MAX_LATENCY)


def test_early_ready_is_caught(cases):
    assert "first_start_after_reset" in failed_names(cases, wake_cycles=2)


def test_slow_output_is_caught(cases):
    assert "first_start_after_reset" in failed_names(cases, tau=20.0)


def test_quiet_record_fails_every_case(cases):
    stimulus, checks, stop = cases
    waves = {name: [(0.0, 0)] for name in ("clk", "rst_n", "pd_req", "start_req", "pd", "start", "ready")}
    waves["tau"] = 5.0
    table = table_from(waves, stop)
    assert len(logic.judge(table, checks)) == len(checks)


# single checks

def small_record(**changes):
    stop = 40.0
    waves = {name: [(0.0, 0)] for name in ("clk", "rst_n", "pd_req", "start_req", "pd", "start", "ready")}
    waves.update(changes)
    waves["tau"] = 5.0
    return logic.Record.from_table(table_from(waves, stop))


def test_pulse_known_answer():
    record = small_record(start_req=[(0.0, 0), (10.0, 1), (20.0, 0)],
                          start=[(0.0, 0), (10.1, 1), (20.1, 0)])
    assert logic.Pulse(10.0, 30.0).problems(record) == []


def test_short_pulse_is_caught():
    record = small_record(start_req=[(0.0, 0), (10.0, 1), (20.0, 0)],
                          start=[(0.0, 0), (10.1, 1), (10.6, 0)])
    assert logic.Pulse(10.0, 30.0).problems(record)


def test_pulse_cut_by_pd_is_caught():
    record = small_record(start_req=[(0.0, 0), (10.0, 1), (20.0, 0)],
                          start=[(0.0, 0), (10.1, 1), (20.1, 0)],
                          pd=[(0.0, 0), (10.5, 1)])
    assert logic.Pulse(10.0, 30.0).problems(record)


def test_two_pulses_are_caught():
    record = small_record(start_req=[(0.0, 0), (10.0, 1), (20.0, 0)],
                          start=[(0.0, 0), (10.1, 1), (12.0, 0), (14.0, 1), (20.1, 0)])
    assert logic.Pulse(10.0, 30.0).problems(record)


def test_swapped_edge_is_caught():
    record = small_record(pd=[(0.0, 1), (20.0, 0)])
    assert logic.Edge("pd", False, 20.0).problems(record) == []
    assert logic.Edge("pd", True, 20.0).problems(record)


def test_late_edge_is_caught():
    record = small_record(pd=[(0.0, 1), (20.6, 0)])
    assert logic.Edge("pd", False, 20.0).problems(record)


def test_glitch_is_caught():
    record = small_record(start=[(0.0, 0), (15.0, 1), (15.05, 0)])
    assert logic.NoPulse(10.0, 20.0).problems(record)
    assert logic.NoPulse(20.0, 30.0).problems(record) == []


# records and stimulus

def write_record(path, rows, names=logic.SIGNALS):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        logic.read_record(tmp_path / "logic_record.txt", 10.0)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "logic_record.txt"
    write_record(path, [[0] * 10, [1e-9] + [0] * 8 + ["nan?"], [2e-9] + [0] * 9])
    with pytest.raises(MeasureError):
        logic.read_record(path, 1.0)


def test_record_without_a_signal_fails(tmp_path):
    path = tmp_path / "logic_record.txt"
    write_record(path, [[k * 1e-9] + [0] * 8 for k in range(3)], logic.SIGNALS[:-1])
    with pytest.raises(MeasureError):
        logic.read_record(path, 1.0)


def test_short_record_fails(tmp_path):
    path = tmp_path / "logic_record.txt"
    write_record(path, [[k * 1e-9] + [0] * 9 for k in range(3)])
    assert logic.read_record(path, 2.0)["time"][-1] == 2e-9
    with pytest.raises(MeasureError):
        logic.read_record(path, 100.0)


def test_stimulus_edges():
    stimulus = logic.Stimulus(pd_req=1)
    stimulus.set("pd_req", 0, 10.0)
    assert stimulus.pwl("pd_req") == "0.0000n 1.2 9.9500n 1.2 10.0500n 0"
    with pytest.raises(ValueError):
        stimulus.set("pd_req", 1, 10.05)


def test_kit_cell_model(tmp_path):
    source = tmp_path / "cells.v"
    source.write_text("module sg13g2_and2_1 (X, A, B);\nendmodule\n"
                      "module sg13g2_and2_2 (X, A, B);\n and (X, A, B);\nendmodule\n")
    text = logic.kit_cell_models(["sg13g2_and2_2"], source, tmp_path / "none.v")
    assert "module sg13g2_and2_2 " in text and "sg13g2_and2_1" not in text
    with pytest.raises(MeasureError):
        logic.kit_cell_models(["sg13g2_and2_4"], source)


def test_kit_cell_primitives(tmp_path):
    source = tmp_path / "cells.v"
    source.write_text("module sg13g2_lgcp_1 (GCLK, CLK, GATE);\n"
                      "\tihp_latch (q, notifier, clk_n, GATE);\nendmodule\n")
    primitives = tmp_path / "udp.v"
    primitives.write_text("primitive ihp_dff (q, clk, d);\nendprimitive\n"
                          "primitive ihp_latch (q, v, clk, d);\nendprimitive\n")
    text = logic.kit_cell_models(["sg13g2_lgcp_1"], source, primitives)
    assert "primitive ihp_latch " in text and "ihp_dff" not in text
    primitives.write_text("primitive ihp_dff (q, clk, d);\nendprimitive\n")
    with pytest.raises(MeasureError):
        logic.kit_cell_models(["sg13g2_lgcp_1"], source, primitives)
