"""Datasheet plots from the records that the benches leave in their run folders."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import patterns, slicer  # noqa: E402
from .waveform import read_table  # noqa: E402

SIM = "build/signoff/romtia.sim.{bench}/spec/{bench}/{corner}"
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
SOURCE = "tia_core extracted, other cells schematic"


def _record(bench, name, columns, corner="typical"):
    return read_table(f"{SIM.format(bench=bench, corner=corner)}/{name}", columns)


def _finish(figure, axes, out):
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def transimpedance(out):
    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner in CORNERS:
        table = _record("ac", "ac.txt", ["zt_high", "zt_low"], corner)
        frequency = [f / 1e6 for f in table["time"]]
        line, = axis.loglog(frequency, table["zt_high"], linewidth=1, label=corner)
        axis.loglog(frequency, table["zt_low"], linewidth=1, linestyle="--", color=line.get_color())
    axis.set_xlim(1, 20000)
    axis.set_ylim(10, 10000)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("|outp - outn| / iin (Ohm)")
    axis.set_title(f"Transimpedance, high gain (solid) and low gain (dashed)\nbench ac, {SOURCE}",
                   fontsize=9)
    axis.legend(fontsize=8)
    _finish(figure, [axis], out)


def switch(out):
    columns = ["request_high", "request_low", "zt_high", "zt_low"]
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100)
    for corner, style in (("typical", "-"), ("slow_cold", "--")):
        table = _record("switch", "switch.txt", columns, corner)
        vdd = table["request_high"][-1]
        edge = next(t for t, v in zip(table["time"], table["request_high"]) if v > vdd / 2)
        time = [(t - edge) * 1e9 for t in table["time"]]
        axes[0].plot(time, table["zt_high"], style, linewidth=1, label=corner)
        axes[1].plot(time, table["zt_low"], style, linewidth=1, label=corner)
    axes[0].set_title("low to high gain", fontsize=9)
    axes[1].set_title("high to low gain", fontsize=9)
    axes[1].set_yscale("log")
    axes[1].set_ylim(50, 10000)
    for axis in axes:
        axis.set_xlim(-2, 8)
        axis.axvline(3, color="grey", linewidth=0.8, linestyle=":")
        axis.set_xlabel("time from start_req (ns)")
        axis.legend(fontsize=8)
    axes[0].set_ylabel("transimpedance (Ohm)")
    figure.suptitle(f"Gain switch, bench switch on romtia, {SOURCE}", fontsize=9)
    _finish(figure, axes, out)


def wake(out):
    table = _record("wake", "wake.txt", ["vdd", "pd", "zt_high", "zt_low"])
    vdd = table["vdd"][0]
    times = table["time"]
    release = next(t for t, v, before in zip(times[1:], table["pd"][1:], table["pd"])
                   if before > vdd / 2 >= v)
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    time = [(t - release) * 1e9 for t in times]
    axis.plot(time, table["zt_high"], linewidth=1, label="high gain held")
    axis.plot(time, table["zt_low"], linewidth=1, label="low gain held")
    axis.axvline(30, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlim(-5, 45)
    axis.set_xlabel("time from pd falling (ns)")
    axis.set_ylabel("transimpedance at 10 uA (Ohm)")
    axis.set_title(f"Wake-up after 1 us of power-down, typical\nbench wake, {SOURCE}", fontsize=9)
    axis.legend(fontsize=8)
    _finish(figure, [axis], out)


def supply_ripple(out):
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner in CORNERS:
        table = _record("psrr", "psrr.txt", ["ripple_out"], corner)
        axis.loglog([f / 1e6 for f in table["time"]], table["ripple_out"], linewidth=1, label=corner)
    axis.axhline(0.1, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("|outp - outn| / vdd (V/V)")
    axis.set_title(f"Supply ripple at the output, high gain\nbench psrr, {SOURCE}", fontsize=9)
    axis.legend(fontsize=8)
    _finish(figure, [axis], out)


def noise_density(out):
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner in ("typical", "slow_hot"):
        table = _record("noise", "noise.txt", ["input_density"], corner)
        axis.loglog([f / 1e6 for f in table["time"]],
                    [v * 1e12 for v in table["input_density"]], linewidth=1, label=corner)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("input noise (pA/sqrt(Hz))")
    axis.set_title(f"Input noise density, high gain, .noise estimate\nbench noise, {SOURCE}",
                   fontsize=9)
    axis.legend(fontsize=8)
    _finish(figure, [axis], out)


def eye(out):
    table = _record("burst_long", "bursts.txt", ["diff"])
    times, values = table["time"], table["diff"]
    bursts = patterns.sequence("burst_long")[:2]
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100)
    for axis, burst in zip(axes, bursts):
        phase, threshold, _ = slicer.learn(times, values, burst)
        for index in range(patterns.PREAMBLE_BITS, len(burst.bits) - 1):
            centre = burst.bit_start(index) + phase
            trace = [(t - centre, v - threshold) for t, v in zip(times, values)
                     if abs(t - centre) <= patterns.BIT_TIME]
            axis.plot([t * 1e9 for t, _ in trace], [v * 1e3 for _, v in trace],
                      color="tab:blue", linewidth=0.3, alpha=0.4)
        axis.axvline(0, color="grey", linewidth=0.8, linestyle=":")
        one, zero = patterns.LEVELS[burst.kind]
        axis.set_title(f"{burst.kind} burst, {one * 1e6:g} and {zero * 1e6:g} uA", fontsize=9)
        axis.set_xlabel("time from sampling instant (ns)")
    axes[0].set_ylabel("outp - outn less threshold (mV)")
    figure.suptitle(f"Payload eyes, typical, bench burst_long on romtia, {SOURCE}", fontsize=9)
    _finish(figure, axes, out)


PLOTS = {
    "transimpedance.png": transimpedance,
    "switch.png": switch,
    "wake.png": wake,
    "supply_ripple.png": supply_ripple,
    "noise.png": noise_density,
    "eye.png": eye,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "doc/plots")
    folder.mkdir(parents=True, exist_ok=True)
    for name, plot in PLOTS.items():
        plot(folder / name)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
