import cmath
import math

import pytest

from romtia_measure import fit, patterns
from romtia_measure.waveform import MeasureError


def sweep(zt, fn, q, start=1e6, stop=20e9, per_decade=40):
    """Two-pole response on a log sweep: real and imaginary parts."""
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    frequencies = [start * 10 ** (k / per_decade) for k in range(count)]
    response = []
    for f in frequencies:
        s = 2j * math.pi * f
        w = 2 * math.pi * fn
        response.append(zt * w * w / (s * s + s * w / q + w * w))
    return frequencies, [h.real for h in response], [h.imag for h in response]


def exponential(times, edge, start, final, tau, delay=0.0):
    values = []
    for t in times:
        if t < edge + delay:
            values.append(start)
        else:
            values.append(final + (start - final) * math.exp(-(t - edge - delay) / tau))
    return values


def grid(stop, step):
    return [k * step for k in range(int(round(stop / step)) + 1)]


# two poles

@pytest.mark.parametrize("zt, fn, q", [(4800, 820e6, 0.72), (123, 1.9e9, 0.54), (3000, 600e6, 0.95)])
def test_two_pole_fits_back(zt, fn, q):
    result = fit.two_pole(*sweep(zt, fn, q))
    assert result["zt"] == pytest.approx(zt, rel=0.01)
    assert result["fn"] == pytest.approx(fn, rel=0.01)
    assert result["q"] == pytest.approx(q, rel=0.01)


def test_two_pole_keeps_sign():
    frequencies, real, imaginary = sweep(-4800, 820e6, 0.72)
    assert fit.two_pole(frequencies, real, imaginary)["zt"] == pytest.approx(-4800, rel=0.01)


def test_two_pole_refuses_short_or_zero():
    frequencies, real, imaginary = sweep(4800, 820e6, 0.72)
    with pytest.raises(MeasureError):
        fit.two_pole(frequencies[:3], real[:3], imaginary[:3])
    with pytest.raises(MeasureError):
        fit.two_pole(frequencies, [0.0] * len(real), [0.0] * len(real))


def test_bandwidth_of_one_pole():
    frequencies = [1e6 * 10 ** (k / 100) for k in range(400)]
    magnitudes = [1000 / abs(1 + 1j * f / 700e6) for f in frequencies]
    assert fit.bandwidth(frequencies, magnitudes) == pytest.approx(700e6, rel=0.005)


def test_bandwidth_needs_a_fall():
    with pytest.raises(MeasureError):
        fit.bandwidth([1e6, 1e7, 1e8], [1.0, 1.0, 0.9])


@pytest.mark.parametrize("order", [0, 1])
def test_gains_in_either_order(order):
    high = fit.two_pole(*sweep(4800, 820e6, 0.72))
    low = fit.two_pole(*sweep(123, 1.9e9, 0.54))
    pair = [high, low] if order == 0 else [low, high]
    found_high, found_low = fit.gains(pair)
    assert found_high["zt"] == pytest.approx(4800, rel=0.01)
    assert found_low["zt"] == pytest.approx(123, rel=0.01)
    assert found_low["fn"] == pytest.approx(1.9e9, rel=0.01)


def test_gains_refuse_equal():
    high = fit.two_pole(*sweep(4800, 820e6, 0.72))
    with pytest.raises(MeasureError):
        fit.gains([high, high])


# settling

@pytest.mark.parametrize("start, final, tau", [(123, 4800, 0.4e-9), (4800, 123, 0.2e-9),
                                               (0, 4800, 4e-9)])
def test_settling_gives_tau_back(start, final, tau):
    times = grid(40e-9, 2e-12)
    values = exponential(times, 5e-9, start, final, tau)
    found, _ = fit.settling(times, values, 5e-9, times[-1])
    assert found == pytest.approx(tau, rel=0.01)


def test_settling_counts_delay():
    times = grid(40e-9, 2e-12)
    values = exponential(times, 5e-9, 123, 4800, 0.4e-9, delay=0.5e-9)
    tau, settle = fit.settling(times, values, 5e-9, times[-1])
    assert settle == pytest.approx(0.5e-9 + 0.4e-9 * math.log(4677 / 240), rel=0.01)
    assert tau > 0.4e-9


def test_settling_takes_off_the_model_delay():
    times = grid(40e-9, 2e-12)
    values = exponential(times, 5e-9, 123, 4800, 0.3e-9, delay=0.26e-9)
    tau, settle = fit.settling(times, values, 5e-9, times[-1], delay=0.26e-9)
    assert tau == pytest.approx(0.3e-9, rel=0.01)
    assert settle == pytest.approx(0.26e-9 + 0.3e-9 * math.log(4677 / 240), rel=0.01)
    with pytest.raises(MeasureError):
        fit.settling(times, values, 5e-9, times[-1], delay=settle + 0.1e-9)


def test_settling_refuses_unsettled_or_flat():
    times = grid(40e-9, 2e-12)
    with pytest.raises(MeasureError):
        fit.settling(times, [100.0] * len(times), 5e-9, times[-1])
    ramp = [t * 1e11 for t in times]
    with pytest.raises(fit.Unsettled):
        fit.settling(times, ramp, 5e-9, times[-1])
    with pytest.raises(MeasureError):
        fit.settling(times, exponential(times, 5e-9, 0, 1, 1e-9), 1e-9, times[-1])


# printed values

def test_read_values(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: x\nvcm_high = 3.796e-01\nnoise line\niin_high = 0.49\n")
    assert fit.read_values(path, ["vcm_high", "iin_high"]) == {"vcm_high": 0.3796, "iin_high": 0.49}


@pytest.mark.parametrize("text", [
    "vcm_high = 0.38\n",
    "vcm_high = 0.38\niin_high = x0.49\n",
    "vcm_high = 0.38\niin_high = nan\n",
    "vcm_high = 0.38\niin_high = 0.49\niin_high = 0.5\n",
    "",
])
def test_read_values_refuses_garbled(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        fit.read_values(path, ["vcm_high", "iin_high"])


def test_read_values_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        fit.read_values(tmp_path / "none.log", ["vcm_high"])


# whole fit from records

PULSE_DELAY = 0.18e-9
PULSE_WIDTH = 0.67e-9
HOLD_TO_HIGH = 0.25e-9
HOLD_TO_LOW = 0.27e-9
R_PREP = 500.0
C_PREP = 20e-12


def ramp(t, middle, edge=20e-12, level=1.2):
    """A 0 to level step whose 50% point is at middle."""
    return level * min(1.0, max(0.0, (t - middle) / edge + 0.5))


def square(t, first, period, edge=100e-12):
    """0 to 1 square wave from first, high for the first half of each period."""
    if t < first:
        return 0.0
    phase = (t - first) % period
    if phase < edge:
        return phase / edge
    if phase < period / 2:
        return 1.0
    if phase < period / 2 + edge:
        return 1 - (phase - period / 2) / edge
    return 0.0


def write_records(folder, zt_high=4800.0, zt_low=123.0, zt_strong=137.0):
    frequencies, high_re, high_im = sweep(zt_high, 820e6, 0.72)
    _, low_re, low_im = sweep(zt_low, 1.9e9, 0.54)
    lines = ["frequency high_re high_im low_re low_im"]
    lines += [f"{f:.9e} {a:.9e} {b:.9e} {c:.9e} {d:.9e}"
              for f, a, b, c, d in zip(frequencies, high_re, high_im, low_re, low_im)]
    (folder / "char_ac.txt").write_text("\n".join(lines) + "\n")
    (folder / "char_ac.log").write_text(
        "vcm_high = 0.38\noffset_high_mv = 2.5\noffset_low_mv = -1.5\niin_high = 0.49\n")

    times = grid(40e-9, 5e-12)
    start = [ramp(t, 4e-9) for t in times]
    pulse = [ramp(t, 4e-9 + PULSE_DELAY) - ramp(t, 4e-9 + PULSE_DELAY + PULSE_WIDTH) for t in times]
    hold_high = [1.2 - ramp(t, 4e-9 + HOLD_TO_HIGH) for t in times]
    hold_low = [ramp(t, 4e-9 + HOLD_TO_LOW) for t in times]
    delay = (HOLD_TO_HIGH + HOLD_TO_LOW) / 2
    to_high = exponential(times, 4e-9, zt_low, zt_high, 0.3e-9, delay=delay)
    to_low = exponential(times, 4e-9, zt_high, zt_low, 0.16e-9, delay=delay)
    lines = ["time vdd start pulse hold_high hold_low zt_high zt_low"]
    lines += [" ".join(f"{value:.9e}" for value in row) + "" for row in
              zip(times, [1.2] * len(times), start, pulse, hold_high, hold_low, to_high, to_low)]
    (folder / "char_switch.txt").write_text("\n".join(lines) + "\n")

    # vgain steps at 2 ns through 200 Ohm into Rprep and Cprep; the start edge comes at 82 ns
    times = grid(140e-9, 10e-12)
    tau = (200 + R_PREP) * C_PREP
    prep = [0.0 if t < 2e-9 else 1.2 * (1 - math.exp(-(t - 2e-9) / tau)) for t in times]
    current = [(1.2 * (t >= 2e-9) - v) / (200 + R_PREP) for t, v in zip(times, prep)]
    pin = [v + i * R_PREP for v, i in zip(prep, current)]
    light = [30e-6 + 270e-6 * square(t, 92e-9, 8e-9) for t in times]
    diff = [0.0031 + zt_strong * i for i in light]
    lines = ["time vdd start pin prep current light diff"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in
              zip(times, [1.2] * len(times), [ramp(t, 82e-9) for t in times], pin, prep, current,
                  light, diff)]
    (folder / "char_transfer.txt").write_text("\n".join(lines) + "\n")

    times = grid(100e-9, 10e-12)
    pd = [1.2 if 5e-9 <= t < 45e-9 else 0.0 for t in times]
    zt = exponential(times, 45e-9, 0.0, zt_high, 4e-9)
    common = [0.79 if 5e-9 <= t < 45e-9 else 0.38 for t in times]
    lines = ["time vdd pd zt common"]
    lines += [f"{t:.9e} 1.2 {p:.9e} {z:.9e} {c:.9e}" for t, p, z, c in zip(times, pd, zt, common)]
    (folder / "char_wake.txt").write_text("\n".join(lines) + "\n")


def test_fit_from_records(tmp_path):
    write_records(tmp_path)
    parameters, extra = fit.fit(tmp_path)
    assert parameters["zt_high"] == pytest.approx(4800, rel=0.01)
    # low gain from the strong levels, the ac record's value kept aside
    assert parameters["zt_low"] == pytest.approx(137, rel=0.005)
    assert extra["zt_low_ac_ohm"] == pytest.approx(123, rel=0.01)
    assert parameters["fn_low"] == pytest.approx(1.9e9, rel=0.01)
    assert parameters["q_high"] == pytest.approx(0.72, rel=0.01)
    assert parameters["tau_to_high"] == pytest.approx(0.3e-9, rel=0.02)
    assert parameters["tau_to_low"] == pytest.approx(0.16e-9, rel=0.02)
    assert extra["hold_delay_s"] == pytest.approx(0.26e-9, rel=0.01)
    assert parameters["pulse_width"] == pytest.approx(PULSE_WIDTH, rel=0.01)
    assert parameters["tau_gate"] == pytest.approx(PULSE_DELAY / math.log(2), rel=0.01)
    assert parameters["r_prep"] == pytest.approx(R_PREP, rel=0.01)
    assert parameters["c_prep"] == pytest.approx(C_PREP, rel=0.01)
    crossed = [fit.hold_crossing(parameters["tau_gate"], parameters["pulse_width"],
                                 parameters["tau_switch"], 1.2, to_low) for to_low in (True, False)]
    assert sum(crossed) / 2 == pytest.approx(0.26e-9, rel=0.01)
    assert parameters["tau_wake"] == pytest.approx(4e-9, rel=0.02)
    assert parameters["offset_high"] == pytest.approx(2.5e-3)
    assert parameters["offset_low"] == pytest.approx(-1.5e-3)
    assert parameters["vout_pd"] == pytest.approx(0.79)
    assert extra["bw_high_hz"] > 800e6


def test_fit_notes_a_switch_that_does_not_settle(tmp_path):
    write_records(tmp_path)
    path = tmp_path / "char_switch.txt"
    lines = path.read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        t = float(fields[0])
        # low gain rings on to the record's end
        if t > 4e-9:
            fields[7] = f"{123.0 * (1 + 0.2 * math.sin(t * 2e9)):.9e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    parameters, extra = fit.fit(tmp_path)
    assert parameters["tau_to_low"] is None
    assert parameters["tau_to_high"] == pytest.approx(0.3e-9, rel=0.02)
    assert len(extra["unsettled"]) == 1 and "low gain" in extra["unsettled"][0]


def test_fit_from_records_settles(tmp_path):
    write_records(tmp_path)
    assert fit.fit(tmp_path)[1]["unsettled"] == []


@pytest.mark.parametrize("name", ["char_ac.txt", "char_ac.log", "char_switch.txt", "char_transfer.txt",
                                  "char_wake.txt"])
def test_fit_refuses_missing_record(tmp_path, name):
    write_records(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        fit.fit(tmp_path)


@pytest.mark.parametrize("name", ["char_ac.txt", "char_switch.txt", "char_transfer.txt", "char_wake.txt"])
def test_fit_refuses_empty_or_garbled_record(tmp_path, name):
    write_records(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1]) + "\n")
    with pytest.raises(MeasureError):
        fit.fit(tmp_path)
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        fit.fit(tmp_path)


# model stimulus

def test_model_takes_the_datasheet_drive():
    bursts = patterns.sequence("model")
    assert len(bursts) == 100
    assert [b.kind for b in bursts[:3]] == ["strong", "weak", "strong"]
    assert sum(len(b.bits) - patterns.PREAMBLE_BITS for b in bursts) == 12700
    points = patterns.vgain_points(bursts)
    # the first burst's gain from the start, the next one's at each payload start
    assert points[0] == (0.0, 1.0)
    assert points[1] == (pytest.approx(bursts[0].payload_start), 1.0)
    assert points[2] == (pytest.approx(bursts[0].payload_start + 100e-12), 0.0)
    assert points[4] == (pytest.approx(bursts[1].payload_start + 100e-12), 1.0)
    assert all(b.payload_start + 80e-9 < following.start for b, following in zip(bursts, bursts[1:]))
    # the hold node starts at the other gain
    assert patterns.initial_hold_share(bursts) == 0.0
    text = patterns.stimulus(bursts, "model")
    assert "\n+ " in text and "vgain_source vgain_source 0 pwl(" in text


def test_datasheet_sequence_is_burst_long_unclocked():
    bursts = patterns.sequence("datasheet")
    long = patterns.sequence("burst_long")
    assert [b.bits for b in bursts] == [b.bits for b in long]
    assert [b.kind for b in bursts] == ["weak", "strong", "weak"]
    assert bursts[0].start == pytest.approx(patterns.FIRST_START)
    assert patterns.initial_hold_share(bursts) == 1.0


def test_light_file_replaces_the_pwl():
    bursts = patterns.sequence("datasheet")
    table = patterns.light_table(bursts)
    rows = [tuple(float(v) for v in line.split()) for line in table.splitlines()]
    assert rows == [pytest.approx(point, rel=1e-6, abs=1e-15) for point in patterns.photocurrent_points(bursts)]
    # the first one of the weak preamble comes at the bit after the start edge
    lit = [row for row in rows if row[1] == 10e-6]
    assert lit[0][0] == pytest.approx(bursts[0].preamble_start + patterns.OPTICAL_EDGE)
    text = patterns.stimulus(bursts, "datasheet", light_file="datasheet_light.txt")
    assert 'filesource(file="datasheet_light.txt"' in text
    assert "alight %id([0 iin]) light_source" in text
    assert "ipd 0 iin" not in text
    assert "ipd 0 iin pwl(" in patterns.stimulus(bursts, "datasheet")


def test_write_pattern_with_light_file(tmp_path):
    from romtia_measure import model_bench
    path = model_bench.write_pattern(tmp_path, "datasheet", light_file=True)
    assert 'file="datasheet_light.txt"' in path.read_text()
    assert (tmp_path / "datasheet_light.txt").read_text() == patterns.light_table(patterns.sequence("datasheet"))


# prepare, pulse and hold

def test_integral_of_a_ramp():
    times = grid(10e-9, 10e-12)
    values = [t * 1e9 for t in times]
    assert fit.integral(times, values, 4e-9) == pytest.approx(8e-9, rel=1e-6)
    assert fit.integral(times, values, 4.005e-9) == pytest.approx(4.005 ** 2 / 2 * 1e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.integral(times, values, 11e-9)


def rc_step(resistance, capacitance, source=200.0, stop=80e-9, step=10e-12):
    times = grid(stop, step)
    tau = (source + resistance) * capacitance
    prep = [0.0 if t < 1e-9 else 1.2 * (1 - math.exp(-(t - 1e-9) / tau)) for t in times]
    current = [(1.2 * (t >= 1e-9) - v) / (source + resistance) for t, v in zip(times, prep)]
    pin = [v + i * resistance for v, i in zip(prep, current)]
    return times, pin, prep, current


@pytest.mark.parametrize("resistance, capacitance", [(500, 20e-12), (550, 18e-12), (450, 22e-12)])
def test_prepare_rc(resistance, capacitance):
    times, pin, prep, current = rc_step(resistance, capacitance)
    found = fit.prepare_rc(times, pin, prep, current, 60e-9)
    assert found[0] == pytest.approx(resistance, rel=0.005)
    assert found[1] == pytest.approx(capacitance, rel=0.005)


def test_prepare_rc_refuses_wrong_sign_or_no_charge():
    times, pin, prep, current = rc_step(500, 20e-12)
    with pytest.raises(MeasureError):
        fit.prepare_rc(times, pin, prep, [-i for i in current], 60e-9)
    with pytest.raises(MeasureError):
        fit.prepare_rc(times, pin, [0.0] * len(prep), current, 60e-9)


def timing_records(to_high, to_low):
    times = grid(10e-9, 5e-12)
    start = [ramp(t, 4e-9) for t in times]
    pulse = [ramp(t, 4.2e-9) - ramp(t, 4.9e-9) for t in times]
    hold_high = [1.2 - ramp(t, 4e-9 + to_high) for t in times]
    hold_low = [ramp(t, 4e-9 + to_low) for t in times]
    return times, start, pulse, hold_high, hold_low


@pytest.mark.parametrize("to_high, to_low", [(0.2e-9, 0.3e-9), (0.3e-9, 0.2e-9)])
def test_transfer_timing(to_high, to_low):
    times, start, pulse, hold_high, hold_low = timing_records(to_high, to_low)
    edge, delay, width, hold = fit.transfer_timing(times, 1.2, start, pulse, hold_high, hold_low)
    assert edge == pytest.approx(4e-9, abs=1e-12)
    assert delay == pytest.approx(0.2e-9, rel=0.01)
    assert width == pytest.approx(0.7e-9, rel=0.01)
    assert hold == pytest.approx(0.25e-9, rel=0.01)


def test_transfer_timing_refuses_missing_edges():
    times, start, pulse, hold_high, hold_low = timing_records(0.2e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        fit.transfer_timing(times, 1.2, start, [0.0] * len(pulse), hold_high, hold_low)
    # a hold node that never leaves its rail
    with pytest.raises(MeasureError):
        fit.transfer_timing(times, 1.2, start, pulse, [1.2] * len(times), hold_low)
    # hold records swapped: each moves the wrong way
    with pytest.raises(MeasureError):
        fit.transfer_timing(times, 1.2, start, pulse, hold_low, hold_high)


def test_hold_crossing_grows_with_the_switch():
    fast = fit.hold_crossing(0.26e-9, 0.67e-9, 0.05e-9, 1.2)
    slow = fit.hold_crossing(0.26e-9, 0.67e-9, 0.2e-9, 1.2)
    assert 0.1e-9 < fast < slow < 0.67e-9
    # symmetric about half the supply
    assert fit.hold_crossing(0.26e-9, 0.67e-9, 0.1e-9, 1.2, to_low=False) == pytest.approx(
        fit.hold_crossing(0.26e-9, 0.67e-9, 0.1e-9, 1.2), rel=0.01)
    # a switch too slow for the pulse leaves the latch where it was
    assert fit.hold_crossing(0.26e-9, 0.67e-9, 5e-9, 1.2) is None


@pytest.mark.parametrize("tau_switch", [0.03e-9, 0.1e-9, 0.25e-9])
def test_switch_time_constant_round_trip(tau_switch):
    delay = fit.hold_crossing(0.26e-9, 0.67e-9, tau_switch, 1.2)
    assert fit.switch_time_constant(0.26e-9, 0.67e-9, delay, 1.2) == pytest.approx(tau_switch, rel=0.01)


def test_switch_time_constant_refuses_impossible_delay():
    with pytest.raises(MeasureError):
        fit.switch_time_constant(0.26e-9, 0.67e-9, 2e-9, 1.2)
    with pytest.raises(MeasureError):
        fit.switch_time_constant(0.26e-9, 0.67e-9, 0.0, 1.2)


def strong_levels(zt, offset=0.003, settle=None, periods=6, step=10e-12):
    times = grid(periods * 8e-9 + 2e-9, step)
    light = [30e-6 + 270e-6 * square(t, 1e-9, 8e-9) for t in times]
    response = [offset + zt * i for i in light]
    if settle:
        response = [r * (1 - settle * math.exp(-t / 4e-9)) for t, r in zip(times, response)]
    return times, light, response


@pytest.mark.parametrize("zt", [137.0, -137.0, 60.0])
def test_chord_of_the_strong_levels(zt):
    assert fit.chord(*strong_levels(zt)) == pytest.approx(zt, rel=0.002)


def test_chord_leaves_out_the_first_period():
    # a response 30% low at first that recovers with 4 ns
    found = fit.chord(*strong_levels(137.0, settle=0.3))
    assert found == pytest.approx(137.0, rel=0.03)
    assert found > 137.0 * 0.97


def test_chord_notes_levels_that_still_move():
    times, light, response = strong_levels(137.0)
    # the plateaus span about 40 ns, and 5% of the swing is 1.85 mV
    slow = [r + 0.001 * t / 50e-9 for t, r in zip(times, response)]
    assert fit.chord(times, light, slow) == pytest.approx(137.0, rel=0.01)
    drifting = [r + 0.004 * t / 50e-9 for t, r in zip(times, response)]
    with pytest.raises(fit.Unsettled):
        fit.chord(times, light, drifting)


def test_fit_notes_strong_levels_that_do_not_settle(tmp_path):
    write_records(tmp_path)
    path = tmp_path / "char_transfer.txt"
    lines = path.read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        t = float(fields[0])
        # the starved front end swings on its own
        fields[7] = f"{float(fields[7]) + 0.02 * math.sin(t * 2 * math.pi / 13e-9):.9e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    parameters, extra = fit.fit(tmp_path)
    assert parameters["zt_low"] is None
    assert len(extra["unsettled"]) == 1 and "strong levels" in extra["unsettled"][0]


def test_chord_refuses_short_or_garbled():
    times, light, response = strong_levels(137.0, periods=1)
    with pytest.raises(MeasureError):
        fit.chord(times, light, response)
    times, light, response = strong_levels(137.0)
    with pytest.raises(MeasureError):
        fit.chord(times, light[:-1], response)
    with pytest.raises(MeasureError):
        fit.chord(times, [30e-6] * len(times), response)


# model bench and its check against the transistors

def bits_record(path, bursts, swing=0.04, latency=0.3e-9, flips=()):
    """Differential output that follows the bits, with one flipped bit per entry of flips."""
    levels = []
    for number, burst in enumerate(bursts):
        for index, bit in enumerate(burst.bits):
            if (number, index) in flips:
                bit = 1 - bit
            levels.append((burst.bit_start(index) + latency, swing if bit else -swing))
    times = grid(bursts[-1].end + 4e-9, 20e-12)
    lines = ["time diff"]
    position, value = 0, -swing
    for t in times:
        while position < len(levels) and levels[position][0] <= t:
            value = levels[position][1]
            position += 1
        lines.append(f"{t:.9e} {value:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_check_counts_differing_decisions(tmp_path):
    from romtia_measure import model_check
    bursts = patterns.sequence("burst")
    bits_record(tmp_path / "model.txt", bursts, swing=0.02)
    bits_record(tmp_path / "transistors.txt", bursts, flips={(1, 40), (1, 90)})
    figures = model_check.compare(tmp_path / "model.txt", tmp_path / "transistors.txt", "burst")
    assert figures["model_bits_ok"] == 254
    assert figures["transistor_bits_ok"] == 252
    assert figures["decisions_differ"] == 2
    assert figures["eye_ratio_weak_min"] == pytest.approx(0.5, rel=0.01)
    assert figures["model_eye_weak_min_mv"] == pytest.approx(40, rel=0.01)
    assert figures["transistor_eye_strong_min_mv"] <= 0


def test_check_refuses_missing_record(tmp_path):
    from romtia_measure import model_check
    bits_record(tmp_path / "model.txt", patterns.sequence("burst"))
    with pytest.raises(MeasureError):
        model_check.compare(tmp_path / "model.txt", tmp_path / "none.txt", "burst")


def test_model_card_names_every_parameter():
    from romtia_measure import model_bench
    card = model_bench.model_card({"zt_high": 4841.1, "tau_wake": 4.3e-9})
    assert card == ".model romtia_afe_model romtia_afe_va zt_high=4841.1 tau_wake=4.3e-09"


def test_failed_simulation_raises(tmp_path):
    from romtia_measure import model_bench
    deck = "* broken deck\nr1 a 0 1k\nvx a 0 dc 1\n.control\nset num_threads=1\nop\nlet b = v(nonode)\n.endc\n.end\n"
    with pytest.raises(model_bench.SimulationError):
        model_bench.simulate(tmp_path, "broken", deck)


def test_bench_needs_signoff_environment(monkeypatch):
    from romtia_measure import model_bench
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 2


def test_stalled_deck_is_reported(tmp_path, monkeypatch):
    import subprocess
    from romtia_measure import model_bench

    def stall(*args, **kwargs):
        assert kwargs["timeout"] == model_bench.STALL_SECONDS
        raise subprocess.TimeoutExpired(args[0], kwargs["timeout"])

    monkeypatch.setattr(model_bench.subprocess, "run", stall)
    with pytest.raises(model_bench.StalledRecord):
        model_bench.simulate(tmp_path, "char_switch", "* deck\n.end\n")
