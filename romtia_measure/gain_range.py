"""Photocurrent range of each gain: bursts of rising level through the front end at one gain."""

import os
import sys
from pathlib import Path

from . import patterns, slicer
from .model_bench import ROOT, SimulationError, simulate, spiceinit, transistor_deck
from .post import report
from .waveform import MeasureError, read_table

# the one's photocurrent of each burst, with the zero at a tenth of it
ONES_UA = [3, 10, 30, 100, 200, 300]
SEEDS = [0x5D, 0x7F, 0x35, 0x4B, 0x2A, 0x11]
KIND = {"high": "weak", "low": "strong"}


def photocurrent(bursts, ones):
    """PWL points: each burst's ones and zeros at its own level."""
    points = [(0.0, 0.0)]
    for burst, one in zip(bursts, ones):
        level = {1: one, 0: one / 10}
        for index, bit in enumerate(burst.bits):
            t = burst.bit_start(index)
            points += [(t, points[-1][1]), (t + patterns.OPTICAL_EDGE, level[bit])]
        points += [(burst.end, points[-1][1]), (burst.end + patterns.OPTICAL_EDGE, 0.0)]
    return points


def stimulus(gain):
    """Sources of one gain's sequence, the gain prepared before the first edge."""
    bursts = patterns.schedule([KIND[gain]] * len(ONES_UA), SEEDS)
    share = patterns.GAIN_SHARE[KIND[gain]]
    ones = [one * 1e-6 for one in ONES_UA]
    text = "\n".join([
        f"* {gain} gain, ones of {', '.join(map(str, ONES_UA))} uA: written by romtia_measure.gain_range",
        f".param hold_start_share={share:g}",
        f".param stop_time={bursts[-1].end + 4e-9:.4e}",
        ".csparam stop_time={stop_time}",
        f"ipd 0 iin {patterns._pwl(photocurrent(bursts, ones), per_line=8)}",
        f"vstart_source start_source 0 {patterns._pwl(patterns.start_points(bursts), True, 8)}",
        f"vgain_source vgain_source 0 {{vdd*{share:g}}}",
    ])
    return bursts, text + "\n"


def run(folder, gain):
    bursts, text = stimulus(gain)
    pattern = folder / f"{gain}.spice"
    pattern.write_text(text)
    simulate(folder, f"range_{gain}", transistor_deck(
        f"romtia_afe bursts of rising level at {gain} gain", ROOT / "benches" / "bursts.spice", [pattern]))
    table = read_table(folder / "bursts.txt", ["diff"])
    figures = {}
    for burst, one in zip(bursts, ONES_UA):
        right, _ = slicer.decide(table["time"], table["diff"], burst)
        eye = slicer.payload_eye(table["time"], table["diff"], burst)
        figures[f"{gain}_{one}ua_bits"] = right
        figures[f"{gain}_{one}ua_eye_mv"] = eye * 1e3
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("run by signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set",
              file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    try:
        spiceinit(folder)
        figures = {}
        for gain in ("high", "low"):
            figures.update(run(folder, gain))
    except (SimulationError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
