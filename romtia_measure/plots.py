"""Datasheet plots from the records that the benches leave in their run folders."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import patterns  # noqa: E402
from .waveform import read_table  # noqa: E402

SIM = Path("build/signoff/romtia.sim.{bench}/spec/{bench}/typical")


def transimpedance(out):
    table = read_table(SIM.as_posix().format(bench="ac") + "/ac.txt",
                       ["zt_high", "zt_low", "tia_high", "tia_low"])
    frequency = [f / 1e6 for f in table["time"]]
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.loglog(frequency, table["zt_high"], label="high gain, outp - outn")
    axis.loglog(frequency, table["zt_low"], label="low gain, outp - outn")
    axis.loglog(frequency, table["tia_high"], "--", label="high gain, tia_out - tia_ref")
    axis.loglog(frequency, table["tia_low"], "--", label="low gain, tia_out - tia_ref")
    axis.set_xlim(1, 20000)
    axis.set_ylim(20, 10000)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("transimpedance (Ohm)")
    axis.set_title("Transimpedance, typical corner, tia_core extracted (bench ac)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def bursts(out):
    folder = SIM.as_posix().format(bench="burst_long")
    table = read_table(folder + "/bursts.txt", ["diff", "hold"])
    time = [t * 1e9 for t in table["time"]]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, [v * 1e3 for v in table["diff"]], linewidth=0.5)
    for burst in patterns.sequence("burst_long"):
        upper.axvline(burst.start * 1e9, color="grey", linewidth=0.5, linestyle=":")
    upper.set_ylabel("outp - outn (mV)")
    upper.set_title("Bursts, typical corner, tia_core extracted (bench burst_long)")
    lower.plot(time, table["hold"], color="tab:red", linewidth=0.8)
    lower.set_ylabel("hold (V)")
    lower.set_xlabel("time (ns)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "doc/plots")
    folder.mkdir(parents=True, exist_ok=True)
    transimpedance(folder / "transimpedance.png")
    bursts(folder / "bursts.png")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
