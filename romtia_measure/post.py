"""Figures that the benches' decks leave to Python, from their wrdata records."""

import os
import re
import sys
from pathlib import Path

from . import patterns, slicer
from .settle import settling_time
from .waveform import MeasureError, crossing, interpolate, mean_between, read_table

SETTLE_TOLERANCE = 0.05


def _edge(table, pin, rising):
    vdd = table["vdd"][0]
    return crossing(table["time"], table[pin], vdd / 2, rising=rising)


def switch(folder):
    """Request edge to transimpedance within 5%, to high gain and to low gain.

    The same settling is also timed from the start edge that the logic passes
    to the front end, and the start path is the delay between the two edges.
    """
    columns = ["vdd", "request_high", "request_low", "start_high", "start_low", "zt_high", "zt_low"]
    table = read_table(Path(folder) / "switch.txt", columns)
    times = table["time"]
    stop = times[-1]
    figures = {}
    delays = []
    for gain in ("high", "low"):
        request = _edge(table, f"request_{gain}", rising=True)
        start = crossing(times, table[f"start_{gain}"], table["vdd"][0] / 2, rising=True, after=request)
        final = mean_between(times, table[f"zt_{gain}"], stop - 2e-9, stop)
        settle, settled = settling_time(times, table[f"zt_{gain}"], request, final,
                                        SETTLE_TOLERANCE, stop - 2e-9)
        figures[f"settle_{gain}_ns"] = settle * 1e9
        figures[f"settle_{gain}_from_start_ns"] = (settle - (start - request)) * 1e9
        figures[f"settled_{gain}"] = int(settled)
        figures[f"zt_{gain}_final_ohm"] = final
        delays.append(start - request)
    figures["start_path_ns"] = max(delays) * 1e9
    return figures


def wake(folder):
    """Power-down release to transimpedance within 5% of its value before."""
    columns = ["vdd", "pd", "zt_high", "zt_low"]
    table = read_table(Path(folder) / "wake.txt", columns)
    times = table["time"]
    down = _edge(table, "pd", rising=True)
    up = crossing(times, table["pd"], table["vdd"][0] / 2, rising=False, after=down)
    figures = {}
    for gain in ("high", "low"):
        before = mean_between(times, table[f"zt_{gain}"], down - 5e-9, down - 1e-9)
        settle, settled = settling_time(times, table[f"zt_{gain}"], up, before,
                                        SETTLE_TOLERANCE, times[-1])
        figures[f"settle_{gain}_ns"] = settle * 1e9
        figures[f"settled_{gain}"] = int(settled)
        figures[f"zt_{gain}_before_ohm"] = before
    return figures


def startup(folder):
    """Power-down release to bias current within 5% of its final value.

    The record holds the voltage across the bias loop's resistor, which is
    proportional to its current.
    """
    table = read_table(Path(folder) / "startup.txt", ["vdd", "pd", "bias"])
    times = table["time"]
    up = _edge(table, "pd", rising=False)
    stop = times[-1]
    final = mean_between(times, table["bias"], stop - 3e-9, stop)
    settle, settled = settling_time(times, table["bias"], up, final, SETTLE_TOLERANCE, stop - 3e-9)
    return {"settle_ns": settle * 1e9, "settled": int(settled), "bias_final_mv": final * 1e3}


def droop(folder):
    """Largest change of either held voltage over the record."""
    table = read_table(Path(folder) / "droop.txt", ["hold_high", "hold_low"])
    times = table["time"]
    changes = {}
    for gain in ("high", "low"):
        start = interpolate(times, table[f"hold_{gain}"], times[0])
        end = table[f"hold_{gain}"][-1]
        changes[gain] = abs(end - start) * 1e3
    return {"droop_mv": max(changes.values()),
            "droop_high_mv": changes["high"], "droop_low_mv": changes["low"]}


def printed_figure(folder, name):
    """A figure that the deck echoed into its log as 'name = value', exactly once."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines of {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {found[0]} is not a number") from None
    if not value > 0:
        raise MeasureError(f"{path}: {name} = {found[0]} is not positive")
    return value


def burst(folder, name):
    """Payload bits decided right, the payload eyes against the output noise, and the
    prepared and held gain at each start edge.

    The deck echoes the rms output noise at each gain (noise_high_mv, noise_low_mv).
    The weak bursts' eye is held against the high-gain noise and the strong bursts'
    against the low-gain noise.
    """
    clocked = name in patterns.CLOCKED
    columns = ["vdd", "diff", "prep", "hold"] + (["ready"] if clocked else [])
    table = read_table(Path(folder) / "bursts.txt", columns)
    times = table["time"]
    vdd = table["vdd"][0]
    bursts = patterns.sequence(name)
    figures = {}
    total = 0
    prep_errors, hold_errors = [], []
    early = 0
    eyes = {"weak": [], "strong": []}
    for number, item in enumerate(bursts, start=1):
        right, opening = slicer.decide(times, table["diff"], item)
        eyes[item.kind].append(slicer.payload_eye(times, table["diff"], item))
        total += right
        target = patterns.GAIN_SHARE[item.kind] * vdd
        prep = interpolate(times, table["prep"], item.start)
        hold = interpolate(times, table["hold"], item.start + 3e-9)
        prep_errors.append(abs(prep - target) / vdd * 100)
        hold_errors.append(abs(hold - target) / vdd * 100)
        if clocked and interpolate(times, table["ready"], item.start) < vdd / 2:
            early += 1
        figures[f"burst{number}_bits_ok"] = right
        figures[f"burst{number}_eye_mv"] = opening * 1e3
        figures[f"burst{number}_prep_v"] = prep
        figures[f"burst{number}_hold_v"] = hold
    figures["bits_ok"] = total
    noise = {"weak": printed_figure(folder, "noise_high_mv") * 1e-3,
             "strong": printed_figure(folder, "noise_low_mv") * 1e-3}
    for kind in ("weak", "strong"):
        eye = min(eyes[kind])
        figures[f"eye_{kind}_mv"] = eye * 1e3
        figures[f"eye_{kind}_over_noise"] = eye / noise[kind]
    figures["prep_error_pct"] = max(prep_errors)
    figures["hold_error_pct"] = max(hold_errors)
    if clocked:
        figures["starts_before_ready"] = early
    return figures


def report(figures):
    """Print figures as signoff reads them, one 'name = value' a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


POSTS = {
    "switch": switch,
    "wake": wake,
    "startup": startup,
    "droop": droop,
    "burst": lambda folder: burst(folder, "burst"),
    "burst_long": lambda folder: burst(folder, "burst_long"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in POSTS:
        print(f"usage: python3 -m romtia_measure.post {{{'|'.join(POSTS)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = POSTS[argv[0]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
