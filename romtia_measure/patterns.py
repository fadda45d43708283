"""Burst patterns and their ngspice stimulus."""

import math

from dataclasses import dataclass, field

BIT_TIME = 0.8e-9
PREAMBLE_BITS = 16
PAYLOAD_BITS = 127
GUARD_TIME = 12e-9
FIRST_START = 6e-9
START_WIDTH = 6e-9
OPTICAL_EDGE = 100e-12
DIGITAL_EDGE = 100e-12

# the MAC's clock domain, for benches on romtia
CLOCK_PERIOD = 8e-9
CLOCK_FIRST_RISE = 2e-9
LAUNCH_DELAY = 0.3e-9
RESET_RELEASE = 1e-9
CLOCKED_FIRST_START = 50e-9

# photocurrent of a one and a zero
LEVELS = {"weak": (10e-6, 1e-6), "strong": (300e-6, 30e-6)}
# gain voltage as a share of vdd: 0 gives high gain
GAIN_SHARE = {"weak": 0.0, "strong": 1.0}


def prbs7(seed, count):
    """count bits of PRBS7 (x^7 + x^6 + 1) from a non-zero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be 1 to 127")
    state = seed
    bits = []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = (state << 1 | feedback) & 0x7F
    return bits


@dataclass
class Burst:
    kind: str
    start: float
    bits: list = field(default_factory=list)

    @property
    def preamble_start(self):
        return self.start + 2 * BIT_TIME

    def bit_start(self, index):
        return self.preamble_start + index * BIT_TIME

    @property
    def payload_start(self):
        return self.bit_start(PREAMBLE_BITS)

    @property
    def end(self):
        return self.bit_start(len(self.bits))


def launch_time(earliest):
    """First time at or after earliest that the MAC's flops launch a request."""
    cycles = math.ceil((earliest - CLOCK_FIRST_RISE - LAUNCH_DELAY) / CLOCK_PERIOD - 1e-9)
    return CLOCK_FIRST_RISE + max(cycles, 0) * CLOCK_PERIOD + LAUNCH_DELAY


def schedule(kinds, seeds, clocked=False):
    """Bursts back to back, each a start edge, 1010 preamble and PRBS7 payload.

    With clocked, each start edge is launched by the MAC's clock, after the
    logic has released power-down.
    """
    if len(kinds) != len(seeds):
        raise ValueError("one seed per burst")
    bursts = []
    start = launch_time(CLOCKED_FIRST_START) if clocked else FIRST_START
    for kind, seed in zip(kinds, seeds):
        if kind not in LEVELS:
            raise ValueError(f"unknown burst kind {kind}")
        preamble = [1, 0] * (PREAMBLE_BITS // 2)
        burst = Burst(kind, start, preamble + prbs7(seed, PAYLOAD_BITS))
        bursts.append(burst)
        start = burst.end + GUARD_TIME
        if clocked:
            start = launch_time(start)
    return bursts


def _pwl(points, supply_share=False, per_line=None):
    """PWL text; with supply_share each value is a share of {vdd}.

    per_line breaks a long source into continuation lines of that many points.
    """
    def value(v):
        if supply_share and v != 0:
            return f"{{vdd*{v:g}}}"
        return f"{v:.6g}"
    pairs = [f"{t:.7e} {value(v)}" for t, v in points]
    if per_line is None:
        return f"pwl({' '.join(pairs)})"
    lines = [" ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def photocurrent_points(bursts):
    points = [(0.0, 0.0)]
    for burst in bursts:
        one, zero = LEVELS[burst.kind]
        level = 0.0
        for index, bit in enumerate(burst.bits):
            new = one if bit else zero
            t = burst.bit_start(index)
            if new != level:
                points += [(t, level), (t + OPTICAL_EDGE, new)]
                level = new
        t = burst.end
        points += [(t, level), (t + OPTICAL_EDGE, 0.0)]
    return points


def start_points(bursts, width=START_WIDTH):
    points = [(0.0, 0.0)]
    for burst in bursts:
        rise, fall = burst.start, burst.start + width
        points += [(rise, 0.0), (rise + DIGITAL_EDGE, 1.0),
                   (fall, 1.0), (fall + DIGITAL_EDGE, 0.0)]
    return points


def vgain_points(bursts):
    """The next burst's gain, applied at the start of this burst's payload."""
    points = [(0.0, GAIN_SHARE[bursts[0].kind])]
    level = points[0][1]
    for burst, following in zip(bursts, bursts[1:]):
        new = GAIN_SHARE[following.kind]
        t = burst.payload_start
        points += [(t, level), (t + DIGITAL_EDGE, new)]
        level = new
    return points


def initial_hold_share(bursts):
    """The hold node starts at the other gain, so the first edge switches it."""
    return 1.0 - GAIN_SHARE[bursts[0].kind]


def light_table(bursts):
    """Photocurrent as the time and value lines that ngspice's filesource reads."""
    return "".join(f"{t:.7e} {v:.6g}\n" for t, v in photocurrent_points(bursts))


def stimulus(bursts, name, clocked=False, light_file=None):
    """ngspice sources for a burst sequence; gain and start scale with {vdd}.

    With clocked, the start edges are start_req of romtia, held for one clock
    cycle, and the clock, reset and power-down request are added. With
    light_file, the photocurrent comes from that file, written by light_table.
    """
    per_line = 8 if len(bursts) > 3 else None
    gain = vgain_points(bursts)
    start = start_points(bursts, CLOCK_PERIOD) if clocked else start_points(bursts)
    if light_file:
        # ngspice looks up a PWL point from the first one at every step, so a
        # long sequence spends most of a fast model's time there
        light = [f"alight %id([0 iin]) light_source",
                 f'.model light_source filesource(file="{light_file}" amploffset=[0] amplscale=[1])']
    else:
        light = [f"ipd 0 iin {_pwl(photocurrent_points(bursts), per_line=per_line)}"]
    lines = [
        f"* {name}: written by python3 -m romtia_measure.patterns, do not edit",
        f".param hold_start_share={initial_hold_share(bursts):g}",
        f".param stop_time={bursts[-1].end + 4e-9:.4e}",
        ".csparam stop_time={stop_time}",
        *light,
        f"vstart_source start_source 0 {_pwl(start, True, per_line)}",
        f"vgain_source vgain_source 0 {_pwl(gain, True, per_line)}",
    ]
    if clocked:
        high = CLOCK_PERIOD / 2 - DIGITAL_EDGE
        reset = [(0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + DIGITAL_EDGE, 1.0)]
        lines += [
            f"vclk_source clk_source 0 pulse(0 {{vdd}} {CLOCK_FIRST_RISE:.4e} {DIGITAL_EDGE:.4e} "
            f"{DIGITAL_EDGE:.4e} {high:.4e} {CLOCK_PERIOD:.4e})",
            f"vrst_source rst_source 0 {_pwl(reset, True)}",
            "vpd_source pd_source 0 0",
        ]
    return "\n".join(lines) + "\n"


SEQUENCES = {
    "burst": (["weak", "strong"], [0x7F, 0x35]),
    "burst_long": (["weak", "strong", "weak"], [0x7F, 0x35, 0x4B]),
}
# sequences run on romtia, started by start_req from the MAC's clock domain
CLOCKED = {"burst", "burst_long"}


# the model's run: 100 bursts, strong first, seeds stepped through the PRBS7 states
MODEL_BURSTS = 100
SEQUENCES["model"] = (
    ["strong" if k % 2 == 0 else "weak" for k in range(MODEL_BURSTS)],
    [(17 * k) % 127 + 1 for k in range(MODEL_BURSTS)],
)
SEQUENCES["single"] = (["weak"], [0x2A])
# burst_long's bursts with start edges from the bench, for the model
SEQUENCES["datasheet"] = SEQUENCES["burst_long"]


def sequence(name):
    kinds, seeds = SEQUENCES[name]
    return schedule(kinds, seeds, clocked=name in CLOCKED)


def main(argv=None):
    import sys
    from pathlib import Path
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m romtia_measure.patterns OUTPUT_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name in SEQUENCES:
        (folder / f"{name}.spice").write_text(stimulus(sequence(name), name, clocked=name in CLOCKED))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
