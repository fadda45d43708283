"""Burst patterns and their ngspice stimulus."""

from dataclasses import dataclass, field

BIT_TIME = 0.8e-9
PREAMBLE_BITS = 16
PAYLOAD_BITS = 127
GUARD_TIME = 12e-9
FIRST_START = 6e-9
START_WIDTH = 6e-9
OPTICAL_EDGE = 100e-12
DIGITAL_EDGE = 100e-12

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


def schedule(kinds, seeds):
    """Bursts back to back, each a start edge, 1010 preamble and PRBS7 payload."""
    if len(kinds) != len(seeds):
        raise ValueError("one seed per burst")
    bursts = []
    start = FIRST_START
    for kind, seed in zip(kinds, seeds):
        if kind not in LEVELS:
            raise ValueError(f"unknown burst kind {kind}")
        preamble = [1, 0] * (PREAMBLE_BITS // 2)
        burst = Burst(kind, start, preamble + prbs7(seed, PAYLOAD_BITS))
        bursts.append(burst)
        start = burst.end + GUARD_TIME
    return bursts


def _pwl(points, supply_share=False):
    """PWL text; with supply_share each value is a share of {vdd}."""
    def value(v):
        if supply_share and v != 0:
            return f"{{vdd*{v:g}}}"
        return f"{v:.6g}"
    text = " ".join(f"{t:.4e} {value(v)}" for t, v in points)
    return f"pwl({text})"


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


def start_points(bursts):
    points = [(0.0, 0.0)]
    for burst in bursts:
        rise, fall = burst.start, burst.start + START_WIDTH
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


def stimulus(bursts, name):
    """ngspice sources for a burst sequence; gain and start scale with {vdd}."""
    lines = [
        f"* {name}: written by python3 -m romtia_measure.patterns, do not edit",
        f".param hold_start_share={initial_hold_share(bursts):g}",
        f".param stop_time={bursts[-1].end + 4e-9:.4e}",
        ".csparam stop_time={stop_time}",
        f"ipd 0 iin {_pwl(photocurrent_points(bursts))}",
        f"vstart_source start_source 0 {_pwl(start_points(bursts), supply_share=True)}",
        f"vgain_source vgain_source 0 {_pwl(vgain_points(bursts), supply_share=True)}",
    ]
    return "\n".join(lines) + "\n"


SEQUENCES = {
    "burst": (["weak", "strong"], [0x7F, 0x35]),
    "burst_long": (["weak", "strong", "weak"], [0x7F, 0x35, 0x4B]),
}


def sequence(name):
    kinds, seeds = SEQUENCES[name]
    return schedule(kinds, seeds)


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
        (folder / f"{name}.spice").write_text(stimulus(sequence(name), name))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
