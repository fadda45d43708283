"""Model bench: characterise the transistors, fit the Verilog-A model, run it on long burst sequences."""

import os
import subprocess
import sys
from pathlib import Path

from . import fit, model_defaults, patterns, slicer
from .waveform import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
BODIES = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "romtia_afe.osdi"
KIT_OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]

MODEL_NAME = "romtia_afe_model"


class SimulationError(Exception):
    """An ngspice run that failed."""


def spiceinit(folder):
    """ngspice start-up file of the run folder, with the kit's devices and the model."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / 'osdi' / name}.osdi" for name in KIT_OSDI]
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI}: not built (make build)")
    lines.append(f"osdi {OSDI}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def transistor_deck(title, body, extra=(), header=None, netlist=None):
    """A deck of the cells as signoff gives them, the front end and its fixture."""
    lines = [f"* {title}",
             f".include {header or os.environ['SIGNOFF_HEADER']}",
             f".include {netlist or os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'netlist' / 'romtia_afe.spice'}",
             f".include {ROOT / 'benches' / 'fixture.spice'}"]
    lines += [f".include {path}" for path in extra]
    lines += [f".include {body}", ".end"]
    return "\n".join(lines) + "\n"


def model_card(parameters):
    text = " ".join(f"{name}={value:.6g}" for name, value in parameters.items() if value is not None)
    return f".model {MODEL_NAME} romtia_afe_va {text}"


def model_deck(title, body, parameters, extra=()):
    """A deck of the model alone, at the corner's supply."""
    lines = [f"* {title}",
             f".param vdd={os.environ['SIGNOFF_VDD']}",
             f".temp {os.environ['SIGNOFF_TEMP']}",
             f".include {ROOT / 'model' / 'romtia_afe.spice'}",
             model_card(parameters),
             f".include {ROOT / 'benches' / 'fixture.spice'}"]
    lines += [f".include {path}" for path in extra]
    lines += [f".include {body}", ".end"]
    return "\n".join(lines) + "\n"


class StalledRecord(Exception):
    """A deck that ngspice did not finish in STALL_SECONDS."""


# A starved front end that oscillates can hold ngspice at tiny steps for the
# whole of signoff's time-out. Its record has no settled state to fit, so the
# deck is stopped and the corner counts no bit as right. A healthy deck takes
# about a minute.
STALL_SECONDS = 900


def simulate(folder, name, deck):
    """Run one deck in folder; returns the CPU seconds of the ngspice child."""
    (folder / f"{name}.sp").write_text(deck)
    before = os.times()
    with open(folder / f"{name}.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=STALL_SECONDS)
        except subprocess.TimeoutExpired:
            raise StalledRecord(f"{name} did not finish in {STALL_SECONDS} s") from None
    after = os.times()
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered \
                or "timestep too small" in lowered:
            raise SimulationError(f"{name}: {line.strip()}")
    return cpu


def write_pattern(folder, name, light_file=False):
    """The sequence's sources as the datasheet drives the chip: the next gain at each payload start.

    With light_file, the photocurrent is read from a table beside the deck.
    """
    bursts = patterns.sequence(name)
    path = folder / f"{name}.spice"
    table = None
    if light_file:
        table = f"{name}_light.txt"
        (folder / table).write_text(patterns.light_table(bursts))
    path.write_text(patterns.stimulus(bursts, name, light_file=table))
    return path


def decide(record, name):
    """Payload bits decided right over a sequence, and the smallest preamble eye."""
    table = read_table(record, ["diff"])
    results = [slicer.decide(table["time"], table["diff"], burst)
               for burst in patterns.sequence(name)]
    return sum(right for right, _ in results), min(opening for _, opening in results), results


def characterise(folder):
    """Transistor records of the corner, and the CPU seconds and span of one burst."""
    for name, title in (("char_ac", "transfer, then ac at both gains"),
                        ("char_switch", "gain switch each way"),
                        ("char_transfer", "prepare, transfer and strong levels"),
                        ("char_wake", "wake-up from a short power-down")):
        simulate(folder, name, transistor_deck(f"romtia_afe {title}", BODIES / f"{name}.spice"))

    pattern = write_pattern(folder, "single")
    cpu = simulate(folder, "char_burst", transistor_deck(
        "romtia_afe one weak burst", ROOT / "benches" / "bursts.spice", [pattern]))
    span = patterns.sequence("single")[-1].end + 4e-9
    bits, eye, _ = decide(folder / "bursts.txt", "single")
    return cpu, span, bits, eye


def model_bandwidth(folder, parameters):
    """High-gain -3 dB frequency of the fitted model, from its own ac run."""
    simulate(folder, "model_ac", model_deck("romtia_afe model, ac at high gain",
                                            BODIES / "model_ac.spice", parameters))
    table = read_table(folder / "model_ac.txt", ["zt"])
    return fit.bandwidth(table["time"], table["zt"])


def run_model(folder, parameters, name, deck, title):
    """The fitted model's bits over a sequence, its smallest eye, CPU seconds and span.

    The hold node starts at the other gain, as in the transistors' burst benches.
    """
    bursts = patterns.sequence(name)
    pattern = write_pattern(folder, name, light_file=True)
    start = dict(parameters, hold_start=patterns.initial_hold_share(bursts))
    cpu = simulate(folder, deck, model_deck(f"romtia_afe model, {title}", BODIES / f"{deck}.spice",
                                            start, [pattern]))
    bits, eye, _ = decide(folder / f"{deck}.txt", name)
    return bits, eye, cpu, bursts[-1].end + 4e-9


UNITS = {"zt_high": ("ohm", 1), "zt_low": ("ohm", 1), "fn_high": ("mhz", 1e-6),
         "fn_low": ("mhz", 1e-6), "q_high": ("", 1), "q_low": ("", 1),
         "tau_to_high": ("ns", 1e9), "tau_to_low": ("ns", 1e9), "tau_wake": ("ns", 1e9),
         "vcm": ("v", 1), "offset_high": ("mv", 1e3), "offset_low": ("mv", 1e3),
         "vout_pd": ("v", 1), "vin": ("v", 1), "r_prep": ("ohm", 1), "c_prep": ("pf", 1e12),
         "pulse_width": ("ns", 1e9), "tau_gate": ("ns", 1e9), "tau_switch": ("ns", 1e9),
         "tau_latch": ("ns", 1e9), "latch_share": ("", 1), "latch_width": ("v", 1)}


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def compare_defaults(parameters, model=model_defaults.MODEL):
    """How far the model's shipped defaults lie from this corner's fit.

    The defaults are the typical fit, so the figure is judged at typical. An
    incomplete fit prints no figure, and the row then fails there.
    """
    if any(value is None for value in parameters.values()):
        print("defaults not compared, the fit is incomplete", flush=True)
        return
    defaults = model_defaults.read(Path(model).read_text())
    name, distance = model_defaults.furthest(defaults, parameters)
    print(f"default furthest from the fit: {name}, {defaults[name]:.6g} against {parameters[name]:.6g}",
          flush=True)
    show("defaults_from_fit_pct", distance)


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("run by signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set",
              file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        spiceinit(folder)
        try:
            transistor_cpu, transistor_span, transistor_bits, transistor_eye = characterise(folder)
        except StalledRecord as stall:
            print(f"not settled within the record, {stall}", flush=True)
            show("bits_ok", 0)
            show("datasheet_drive_bits", 0)
            return 0
        parameters, extra = fit.fit(folder)
        for name, value in parameters.items():
            if value is not None:
                unit, scale = UNITS[name]
                show(f"fit_{name}_{unit}".rstrip("_"), value * scale)
        compare_defaults(parameters)
        bandwidth = model_bandwidth(folder, parameters)
        show("transistor_zt_low_ac_ohm", extra["zt_low_ac_ohm"])
        show("transistor_hold_delay_ns", extra["hold_delay_s"] * 1e9)
        show("transistor_bw_high_mhz", extra["bw_high_hz"] * 1e-6)
        show("model_bw_high_mhz", bandwidth * 1e-6)
        show("bw_error_pct", abs(bandwidth / extra["bw_high_hz"] - 1) * 100)

        # a front end whose gain or wake-up does not settle has no model to run
        if extra["unsettled"]:
            for reason in extra["unsettled"]:
                print(f"not settled within the record, {reason}", flush=True)
            show("bits_ok", 0)
            show("datasheet_drive_bits", 0)
            return 0

        bits, eye, model_cpu, model_span = run_model(
            folder, parameters, "model", "model_bursts", "100 bursts")
        datasheet_bits, datasheet_eye, _, _ = run_model(
            folder, parameters, "datasheet", "model_datasheet", "weak, strong and weak bursts")
    except (MeasureError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    show("transistor_burst_cpu_s", transistor_cpu)
    show("model_bursts_cpu_s", model_cpu)
    show("transistor_burst_bits_ok", transistor_bits)
    show("transistor_burst_eye_mv", transistor_eye * 1e3)
    show("eye_min_mv", eye * 1e3)
    show("bits_ok", bits)
    show("datasheet_drive_bits", datasheet_bits)
    show("datasheet_drive_eye_mv", datasheet_eye * 1e3)
    show("cpu_ratio", (model_cpu / model_span) / (transistor_cpu / transistor_span))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
