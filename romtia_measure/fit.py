"""Parameters of the Verilog-A model, fitted to the transistor records."""

import math
import re
from pathlib import Path

from .settle import settling_time
from .waveform import MeasureError, crossing, interpolate, mean_between, read_table

SETTLE_TOLERANCE = 0.05
# largest change over the final 2 ns of a record taken as settled
SETTLE_DRIFT = 0.01

# response kept for the two-pole fit, as a share of the mid-band value
FIT_FLOOR = 0.5

# the model's hold node and latch, as in model/romtia_afe.va
TAU_LATCH = 0.2e-9
LATCH_SHARE = 0.5
LATCH_WIDTH = 0.02
HOLD_STEP = 0.5e-12

# share of each light plateau that is averaged, and the share left out
# before its end, which the next edge of the light already moves
PLATEAU_TAIL = 0.25
PLATEAU_GUARD = 0.05


def _solve3(matrix, vector):
    """Gaussian elimination with partial pivoting for a 3 x 3 system."""
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda r: abs(rows[r][column]))
        if rows[pivot][column] == 0:
            raise MeasureError("two-pole fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(column + 1, 3):
            factor = rows[r][column] / rows[column][column]
            rows[r] = [a - factor * b for a, b in zip(rows[r], rows[column])]
    solution = [0.0] * 3
    for r in (2, 1, 0):
        known = sum(rows[r][c] * solution[c] for c in range(r + 1, 3))
        solution[r] = (rows[r][3] - known) / rows[r][r]
    return solution


def two_pole(frequencies, real, imaginary):
    """Mid-band transimpedance, natural frequency and Q of a two-pole response.

    1/|H|^2 of a two-pole low-pass is a polynomial in f^2, so a least-squares
    fit in relative error is linear. Only the part of the response above
    FIT_FLOOR of its low-frequency value is used, where the two dominant poles
    set its shape. The sign of the transimpedance is that of the real part at
    the lowest frequency.
    """
    if not len(frequencies) == len(real) == len(imaginary):
        raise MeasureError("response columns differ in length")
    if len(frequencies) < 5:
        raise MeasureError("fewer than five points in the response")
    magnitudes = [math.hypot(a, b) for a, b in zip(real, imaginary)]
    if magnitudes[0] <= 0 or frequencies[0] <= 0:
        raise MeasureError("response is zero or starts at 0 Hz")

    points = []
    for f, m in zip(frequencies, magnitudes):
        if m < FIT_FLOOR * magnitudes[0]:
            break
        points.append((f, m))
    if len(points) < 5:
        raise MeasureError("fewer than five points above the fit floor")

    # scale frequency to keep the normal equations well conditioned
    scale = points[-1][0]
    normal = [[0.0] * 3 for _ in range(3)]
    right = [0.0] * 3
    for f, m in points:
        x = (f / scale) ** 2
        basis = [1.0, x, x * x]
        # rows divided by the target itself give a relative error
        target = 1 / m ** 2
        weighted = [b / target for b in basis]
        for i in range(3):
            right[i] += weighted[i]
            for j in range(3):
                normal[i][j] += weighted[i] * weighted[j]
    c0, c1, c2 = _solve3(normal, right)
    if c0 <= 0 or c2 <= 0:
        raise MeasureError("response is not a two-pole low-pass")

    zt = 1 / math.sqrt(c0)
    fn = scale * (c0 / c2) ** 0.25
    damping = c1 / c0 * (fn / scale) ** 2 + 2
    if damping <= 0:
        raise MeasureError("response has no real Q")
    q = 1 / math.sqrt(damping)
    sign = 1 if real[0] >= 0 else -1
    return {"zt": sign * zt, "fn": fn, "q": q}


def bandwidth(frequencies, magnitudes):
    """-3 dB frequency against the first point, by log interpolation."""
    if len(frequencies) < 2 or magnitudes[0] <= 0:
        raise MeasureError("response too short or zero")
    edge = magnitudes[0] / math.sqrt(2)
    for k in range(1, len(frequencies)):
        if magnitudes[k] < edge:
            f0, f1 = frequencies[k - 1], frequencies[k]
            m0, m1 = magnitudes[k - 1], magnitudes[k]
            fraction = (m0 - edge) / (m0 - m1)
            return f0 * (f1 / f0) ** fraction
    raise MeasureError("response never falls 3 dB")


class Unsettled(MeasureError):
    """A settling record that does not come to rest within its span."""


def settling(times, values, edge, stop, delay=0.0):
    """First-order time constant that settles within 5% as the record does.

    The start is the mean over the 2 ns before the edge and the final value the
    mean over the last 2 ns before stop. The model's own delay after the edge
    is taken off, and the rest of the record's delay, overshoot or ringing is
    lumped into one exponential that enters the same band at the same time, so
    the model keeps the settling times of the specification's rows. Returns
    (tau, settle time).
    """
    if not (times[0] <= edge - 2e-9 and edge < stop - 2e-9 and stop <= times[-1]):
        raise MeasureError("settling window outside the record")
    start = mean_between(times, values, edge - 2e-9, edge)
    final = mean_between(times, values, stop - 2e-9, stop)
    drift = interpolate(times, values, stop) - interpolate(times, values, stop - 2e-9)
    if abs(drift) > SETTLE_DRIFT * abs(final):
        raise Unsettled("the record still moves at its end")
    ratio = abs(start - final) / (SETTLE_TOLERANCE * abs(final)) if final else 0
    if ratio <= 1:
        raise MeasureError("the step is inside the settling band")
    time, settled = settling_time(times, values, edge, final, SETTLE_TOLERANCE, stop - 2e-9)
    if not settled:
        raise Unsettled("the record does not settle")
    if time <= delay:
        raise MeasureError("the record settles before the model's delay")
    return (time - delay) / math.log(ratio), time


def integral(times, values, stop):
    """Trapezoidal integral of a sampled signal from the record's start to stop."""
    if not times[0] < stop <= times[-1]:
        raise MeasureError("integration window outside the record")
    total = 0.0
    for k in range(1, len(times)):
        if times[k] >= stop:
            end = interpolate(times, values, stop)
            return total + 0.5 * (values[k - 1] + end) * (stop - times[k - 1])
        total += 0.5 * (values[k - 1] + values[k]) * (times[k] - times[k - 1])
    return total


def prepare_rc(times, pin, prep, current, stop):
    """Resistance and capacitance of the prepare RC from a vgain step up to stop.

    The charge into the pin over the prep voltage's change gives C, and the
    integral of the voltage across R over that charge gives R, whatever the
    shape of the step.
    """
    charge = integral(times, current, stop)
    change = interpolate(times, prep, stop) - prep[0]
    if change == 0 or charge == 0 or (charge > 0) != (change > 0):
        raise MeasureError("prep does not charge from vgain")
    drop = integral(times, [a - b for a, b in zip(pin, prep)], stop)
    resistance = drop / charge
    if resistance <= 0:
        raise MeasureError("prepare resistance is not positive")
    return resistance, charge / change


def transfer_timing(times, vdd, start, pulse, hold_to_high, hold_to_low):
    """Start edge, pulse delay and width, and the mean delay of the hold node.

    Every time is a crossing of half the supply: the pulse's rise and fall,
    and the hold node's fall towards high gain and rise towards low gain.
    """
    half = vdd / 2
    edge = crossing(times, start, half, rising=True)
    rise = crossing(times, pulse, half, rising=True, after=edge)
    fall = crossing(times, pulse, half, rising=False, after=rise)
    to_high = crossing(times, hold_to_high, half, rising=False, after=edge)
    to_low = crossing(times, hold_to_low, half, rising=True, after=edge)
    return edge, rise - edge, fall - rise, (to_high + to_low) / 2 - edge


def _step(x, width):
    return 0.5 * (1 + math.tanh(x / (2 * width)))


def hold_crossing(tau_gate, pulse_width, tau_switch, supply, to_low=True):
    """Time from the start edge to the model's hold node crossing half the supply.

    The pulse node of the model rises and falls with tau_gate, and the hold
    node follows prep (at its rail) through the switch against the latch. None
    when it does not cross.
    """
    width = LATCH_WIDTH / supply
    hold, target = (0.0, 1.0) if to_low else (1.0, 0.0)
    stop = pulse_width + 5 * tau_gate
    t = 0.0
    while t < stop:
        if t < pulse_width:
            closed = 1 - math.exp(-t / tau_gate)
        else:
            closed = (1 - math.exp(-pulse_width / tau_gate)) * math.exp(-(t - pulse_width) / tau_gate)
        rail = _step(hold - LATCH_SHARE, width)
        rate = closed * (target - hold) / tau_switch - (1 - closed) * (hold - rail) / TAU_LATCH
        after = hold + rate * HOLD_STEP
        if (after - 0.5) * (hold - 0.5) <= 0 and after != hold:
            return t + HOLD_STEP * (0.5 - hold) / (after - hold)
        hold = after
        t += HOLD_STEP
    return None


def switch_time_constant(tau_gate, pulse_width, hold_delay, supply):
    """The model's switch time constant for which its hold node crosses at hold_delay.

    The crossing is the mean of both directions, as the record's is.
    """
    def mean_crossing(tau_switch):
        times = [hold_crossing(tau_gate, pulse_width, tau_switch, supply, to_low)
                 for to_low in (True, False)]
        return None if None in times else sum(times) / 2

    low, high = 1e-13, 1e-8
    if mean_crossing(low) is None or mean_crossing(low) > hold_delay:
        raise MeasureError("the record's hold node crosses before the model's pulse can move it")
    for _ in range(40):
        middle = math.sqrt(low * high)
        crossed = mean_crossing(middle)
        if crossed is not None and crossed <= hold_delay:
            low = middle
        else:
            high = middle
    if mean_crossing(low) is None or hold_delay - mean_crossing(low) > 0.01 * hold_delay:
        raise MeasureError("the hold node crosses later than any switch allows")
    return math.sqrt(low * high)


def chord(times, light, response):
    """Transimpedance between the two light levels of a square wave, as an eye sees it.

    Each plateau between two crossings of the mid level is averaged over a
    quarter of it near its end. The first period is left out while the
    response settles, and so is the plateau that the record cuts off. Levels
    whose plateaus differ by more than the settling band have not settled.
    """
    if len(times) != len(light) or len(times) != len(response):
        raise MeasureError("light and response differ in length")
    middle = (max(light) + min(light)) / 2
    edges = []
    for k in range(1, len(times)):
        before, now = light[k - 1], light[k]
        if before < middle <= now or before > middle >= now:
            fraction = (middle - light[k - 1]) / (light[k] - light[k - 1])
            edges.append(times[k - 1] + fraction * (times[k] - times[k - 1]))
    bounds = list(zip(edges[2:], edges[3:]))
    levels = {True: [], False: []}
    for begin, end in bounds:
        stop = end - (end - begin) * PLATEAU_GUARD
        first = stop - (end - begin) * PLATEAU_TAIL
        level = mean_between(times, light, first, stop)
        levels[level > middle].append((level, mean_between(times, response, first, stop)))
    if len(levels[True]) < 2 or len(levels[False]) < 2:
        raise MeasureError("fewer than two plateaus at each light level")
    mean = {side: [sum(column) / len(column) for column in zip(*pairs)]
            for side, pairs in levels.items()}
    swing = mean[True][1] - mean[False][1]
    spread = max(max(v for _, v in pairs) - min(v for _, v in pairs) for pairs in levels.values())
    if spread > SETTLE_TOLERANCE * abs(swing):
        raise Unsettled("the plateaus of one light level differ")
    return swing / (mean[True][0] - mean[False][0])


_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(path, names):
    """Values printed as 'name = number' in an ngspice log; each must be there once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = _VALUE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        if name in found:
            raise MeasureError(f"{path}: {name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: {missing} not printed")
    return found


def gains(responses):
    """Two fitted responses as (high, low), whichever order they come in."""
    if len(responses) != 2:
        raise MeasureError("expected the responses of two gains")
    first, second = responses
    if abs(first["zt"]) == abs(second["zt"]):
        raise MeasureError("both gains have the same transimpedance")
    return (first, second) if abs(first["zt"]) > abs(second["zt"]) else (second, first)


def fit(folder):
    """Model parameters from the records of the characterisation decks in folder."""
    folder = Path(folder)

    # small signal at both gains
    columns = ["high_re", "high_im", "low_re", "low_im"]
    table = read_table(folder / "char_ac.txt", columns)
    responses = [two_pole(table["time"], table[f"{gain}_re"], table[f"{gain}_im"])
                 for gain in ("high", "low")]
    high, low = gains(responses)
    magnitudes = [math.hypot(a, b) for a, b in zip(table["high_re"], table["high_im"])]
    bw_high = bandwidth(table["time"], magnitudes)

    levels = read_values(folder / "char_ac.log", [
        "vcm_high", "offset_high_mv", "offset_low_mv", "iin_high"])

    # gain switch each way
    # A record that does not settle leaves its time constant out, and the
    # bench then counts no bit as right.
    unsettled = []

    def settle(name, *arguments):
        try:
            return settling(*arguments)
        except Unsettled as error:
            unsettled.append(f"{name}: {error}")
            return None, None

    # pulse and hold node at the start edge, then the gain switch each way
    switch = read_table(folder / "char_switch.txt", [
        "vdd", "start", "pulse", "hold_high", "hold_low", "zt_high", "zt_low"])
    times = switch["time"]
    supply = switch["vdd"][0]
    edge, pulse_delay, pulse_width, hold_delay = transfer_timing(
        times, supply, switch["start"], switch["pulse"], switch["hold_high"], switch["hold_low"])
    tau_gate = pulse_delay / math.log(2)
    tau_switch = switch_time_constant(tau_gate, pulse_width, hold_delay, supply)
    tau_to_high, settle_to_high = settle("switch to high gain", times, switch["zt_high"], edge,
                                         times[-1], hold_delay)
    tau_to_low, settle_to_low = settle("switch to low gain", times, switch["zt_low"], edge,
                                       times[-1], hold_delay)

    # prepare RC up to the start edge, then the strong burst's levels once latched at low gain
    transfer = read_table(folder / "char_transfer.txt", [
        "vdd", "start", "pin", "prep", "current", "light", "diff"])
    times = transfer["time"]
    transfer_edge = crossing(times, transfer["start"], transfer["vdd"][0] / 2, rising=True)
    r_prep, c_prep = prepare_rc(times, transfer["pin"], transfer["prep"], transfer["current"],
                                transfer_edge)
    after = [k for k, time in enumerate(times) if time > transfer_edge]
    try:
        zt_strong = chord([times[k] for k in after], [transfer["light"][k] for k in after],
                          [transfer["diff"][k] for k in after])
    except Unsettled as error:
        unsettled.append(f"strong levels: {error}")
        zt_strong = None
    if zt_strong is not None and (zt_strong > 0) != (low["zt"] > 0):
        raise MeasureError("the strong levels and the ac record give low gain opposite signs")

    # wake-up and the output level in power-down
    wake = read_table(folder / "char_wake.txt", ["vdd", "pd", "zt", "common"])
    times = wake["time"]
    down = crossing(times, wake["pd"], wake["vdd"][0] / 2, rising=True)
    up = crossing(times, wake["pd"], wake["vdd"][0] / 2, rising=False, after=down)
    if up - down < 4e-9:
        raise MeasureError("power-down window too short")
    tau_wake, settle_wake = settle("wake-up", times, wake["zt"], up, times[-1])
    vout_pd = mean_between(times, wake["common"], up - 3e-9, up - 1e-9)

    return {
        "zt_high": high["zt"], "fn_high": high["fn"], "q_high": high["q"],
        "zt_low": zt_strong, "fn_low": low["fn"], "q_low": low["q"],
        "tau_to_high": tau_to_high, "tau_to_low": tau_to_low, "tau_wake": tau_wake,
        "r_prep": r_prep, "c_prep": c_prep,
        "pulse_width": pulse_width, "tau_gate": tau_gate, "tau_switch": tau_switch,
        "tau_latch": TAU_LATCH, "latch_share": LATCH_SHARE, "latch_width": LATCH_WIDTH,
        "vcm": levels["vcm_high"],
        "offset_high": levels["offset_high_mv"] * 1e-3,
        "offset_low": levels["offset_low_mv"] * 1e-3,
        "vout_pd": vout_pd,
        "vin": levels["iin_high"],
    }, {
        "bw_high_hz": bw_high,
        "zt_low_ac_ohm": low["zt"],
        "hold_delay_s": hold_delay,
        "settle_to_high_s": settle_to_high, "settle_to_low_s": settle_to_low,
        "settle_wake_s": settle_wake,
        "unsettled": unsettled,
    }
