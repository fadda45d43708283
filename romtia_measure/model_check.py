"""The model's 100 bursts run again on the transistors, bit by bit and eye by eye."""

import sys
from pathlib import Path

from . import model_bench, patterns, slicer
from .waveform import MeasureError, interpolate, read_table


def decisions(times, values, burst):
    """Payload decisions at the slicer's phase and threshold, and the payload eye."""
    phase, threshold, _ = slicer.learn(times, values, burst)
    indices = range(patterns.PREAMBLE_BITS, len(burst.bits))
    samples = [interpolate(times, values, burst.bit_start(k) + phase) for k in indices]
    ones = [v for k, v in zip(indices, samples) if burst.bits[k]]
    zeros = [v for k, v in zip(indices, samples) if not burst.bits[k]]
    return [v > threshold for v in samples], min(ones) - max(zeros)


def compare(model_record, transistor_record, name="model"):
    """Figures of the model against the transistors over one burst sequence."""
    model = read_table(model_record, ["diff"])
    transistors = read_table(transistor_record, ["diff"])
    figures = {"model_bits_ok": 0, "transistor_bits_ok": 0, "decisions_differ": 0}
    eyes = {kind: {"model": [], "transistor": []} for kind in patterns.LEVELS}
    for burst in patterns.sequence(name):
        model_bits, model_eye = decisions(model["time"], model["diff"], burst)
        transistor_bits, transistor_eye = decisions(transistors["time"], transistors["diff"], burst)
        figures["model_bits_ok"] += slicer.decide(model["time"], model["diff"], burst)[0]
        figures["transistor_bits_ok"] += slicer.decide(transistors["time"], transistors["diff"], burst)[0]
        figures["decisions_differ"] += sum(a != b for a, b in zip(model_bits, transistor_bits))
        eyes[burst.kind]["model"].append(model_eye)
        eyes[burst.kind]["transistor"].append(transistor_eye)

    # eye ratios only where the transistors' eye is open
    for kind, pair in eyes.items():
        if not pair["model"]:
            continue
        figures[f"model_eye_{kind}_min_mv"] = min(pair["model"]) * 1e3
        figures[f"transistor_eye_{kind}_min_mv"] = min(pair["transistor"]) * 1e3
        ratios = [m / t for m, t in zip(pair["model"], pair["transistor"]) if t > 0]
        if ratios:
            figures[f"eye_ratio_{kind}_min"] = min(ratios)
            figures[f"eye_ratio_{kind}_max"] = max(ratios)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m romtia_measure.model_check MODEL_RUN_FOLDER", file=sys.stderr)
        return 2
    run = Path(argv[0]).resolve()
    folder = run / "check"
    folder.mkdir(exist_ok=True)
    try:
        model_bench.spiceinit(folder)
        pattern = model_bench.write_pattern(folder, "model")
        cpu = model_bench.simulate(folder, "bursts", model_bench.transistor_deck(
            "romtia_afe, the model's 100 bursts", model_bench.ROOT / "benches" / "bursts.spice",
            [pattern], header=run / "header.spice", netlist=run / "cells.spice"))
        figures = compare(run / "model_bursts.txt", folder / "bursts.txt")
    except (MeasureError, model_bench.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures["transistor_cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
