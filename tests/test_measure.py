import math

import pytest

from romtia_measure import patterns, post, slicer
from romtia_measure.settle import settling_time
from romtia_measure.waveform import MeasureError, crossing, read_table

VDD = 1.2


def write_table(path, columns, rows):
    lines = [" ".join(["time"] + columns)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def grid(stop, step):
    return [k * step for k in range(int(round(stop / step)) + 1)]


def exponential(t, edge, start, final, tau):
    if t < edge:
        return start
    return final + (start - final) * math.exp(-(t - edge) / tau)


# reading records

def test_read_table(tmp_path):
    path = tmp_path / "x.txt"
    write_table(path, ["a", "b"], [(0, 1, 2), (1e-9, 3, 4)])
    table = read_table(path, ["b"])
    assert table["time"] == [0, 1e-9]
    assert table["b"] == [2, 4]


@pytest.mark.parametrize("text", [
    "time a\n0 1\n1e-9 x\n",
    "time a\n0 1\n1e-9\n",
    "time a\n0 1\n0 2\n",
    "time a\n0 1\n1e-9 nan\n",
    "time b\n0 1\n1e-9 2\n",
    "",
])
def test_read_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "x.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path, ["a"])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.txt", ["a"])


def test_crossing_direction():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 1, 0, 0]
    assert crossing(times, values, 0.5, rising=True) == pytest.approx(0.5)
    assert crossing(times, values, 0.5, rising=False) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        crossing(times, [0, 0, 0, 0, 0], 0.5)


# settling

@pytest.mark.parametrize("start, final", [(1.0, 2.0), (2.0, 1.0), (-1.0, -2.0)])
def test_settling_of_exponential(start, final):
    tau = 0.5e-9
    times = grid(20e-9, 5e-12)
    values = [exponential(t, 2e-9, start, final, tau) for t in times]
    # 5% of the final value, from a step of |final - start|
    expected = tau * math.log(abs(final - start) / (0.05 * abs(final)))
    settle, settled = settling_time(times, values, 2e-9, final, 0.05, 20e-9)
    assert settled
    assert settle == pytest.approx(expected, rel=0.02)


def test_settling_not_reached_is_a_bound():
    times = grid(10e-9, 10e-12)
    values = [exponential(t, 1e-9, 0.0, 1.0, 20e-9) for t in times]
    settle, settled = settling_time(times, values, 1e-9, 1.0, 0.05, 10e-9)
    assert not settled
    assert settle == pytest.approx(9e-9)


def test_settling_zero_target_refused():
    with pytest.raises(MeasureError):
        settling_time([0, 1, 2], [0, 0, 0], 0, 0.0, 0.05, 2)


# patterns

def test_prbs7_is_maximal():
    bits = patterns.prbs7(0x7F, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    windows = {tuple(bits[k:k + 7]) for k in range(127)}
    assert len(windows) == 127


def test_prbs7_seed_checked():
    with pytest.raises(ValueError):
        patterns.prbs7(0, 10)


def test_schedule_and_gain_sequence():
    bursts = patterns.sequence("burst_long")
    assert [b.kind for b in bursts] == ["weak", "strong", "weak"]
    assert all(len(b.bits) == 143 for b in bursts)
    points = patterns.vgain_points(bursts)
    # the next gain appears at this burst's payload start
    assert points[0] == (0.0, 0.0)
    assert points[2] == (pytest.approx(bursts[0].payload_start + 100e-12), 1.0)
    assert patterns.initial_hold_share(bursts) == 1.0
    text = patterns.stimulus(bursts, "burst_long")
    assert text.startswith("* burst_long: written by")
    assert "{vdd*1}" in text


# slicer

def eye_signal(bursts, latency, swing, polarity=1, flips=()):
    """Differential output: the bit pattern delayed, with a short ramp.

    swing is one value for every burst, or a list with one for each burst.
    """
    swings = swing if isinstance(swing, list) else [swing] * len(bursts)
    levels = []
    for number, burst in enumerate(bursts):
        for index, bit in enumerate(burst.bits):
            if (number, index) in flips:
                bit = 1 - bit
            levels.append((burst.bit_start(index) + latency,
                           polarity * swings[number] * (1 if bit else -1)))
    times = grid(bursts[-1].end + 4e-9, 20e-12)
    values = []
    for t in times:
        value = -polarity * swings[0]
        for start, level in levels:
            if start <= t:
                value = level
            else:
                break
        values.append(value)
    return times, values


@pytest.mark.parametrize("latency", [0.15e-9, 1.1e-9, 1.9e-9])
def test_slicer_reads_every_bit(latency):
    bursts = patterns.sequence("burst")
    times, values = eye_signal(bursts, latency, 0.01)
    for burst in bursts:
        right, opening = slicer.decide(times, values, burst)
        assert right == 127
        assert opening == pytest.approx(0.02, rel=0.01)


def test_slicer_counts_errors():
    bursts = patterns.sequence("burst")
    flips = {(0, 20), (0, 21), (0, 100)}
    times, values = eye_signal(bursts, 0.4e-9, 0.01, flips=flips)
    assert slicer.decide(times, values, bursts[0])[0] == 124
    assert slicer.decide(times, values, bursts[1])[0] == 127


def test_slicer_inverted_output_fails():
    bursts = patterns.sequence("burst")
    times, values = eye_signal(bursts, 0.4e-9, 0.01, polarity=-1)
    assert slicer.decide(times, values, bursts[0])[0] < 100


def test_payload_eye_is_the_vertical_opening():
    bursts = patterns.sequence("burst")
    times, values = eye_signal(bursts, 0.7e-9, [0.01, 0.03])
    assert slicer.payload_eye(times, values, bursts[0]) == pytest.approx(0.02, rel=0.01)
    assert slicer.payload_eye(times, values, bursts[1]) == pytest.approx(0.06, rel=0.01)


def test_payload_eye_closes_on_a_wrong_bit():
    bursts = patterns.sequence("burst")
    times, values = eye_signal(bursts, 0.7e-9, 0.01, flips={(0, 40)})
    # the wrong bit sits at the other level, so the lowest one meets the highest zero
    assert slicer.payload_eye(times, values, bursts[0]) == pytest.approx(0.0, abs=1e-4)
    assert slicer.payload_eye(times, values, bursts[1]) == pytest.approx(0.02, rel=0.01)


# bench posts

@pytest.mark.parametrize("ready_rise, early", [(40e-9, 0), (100e-9, 1)])
def test_post_burst(tmp_path, ready_rise, early):
    bursts = patterns.sequence("burst")
    times, diff = eye_signal(bursts, 0.5e-9, [0.02, 0.03])
    rows = []
    for t, value in zip(times, diff):
        # prep follows vgain exactly, hold reaches it 1 ns after each edge
        prep = VDD * patterns.GAIN_SHARE[bursts[1].kind] if t > bursts[0].payload_start else 0.0
        hold = VDD if t < bursts[0].start + 1e-9 else (0.0 if t < bursts[1].start + 1e-9 else VDD)
        ready = VDD if t > ready_rise else 0.0
        rows.append((t, VDD, value, prep, hold, ready))
    write_table(tmp_path / "bursts.txt", ["vdd", "diff", "prep", "hold", "ready"], rows)
    write_noise_log(tmp_path, 0.5, 0.25)
    figures = post.burst(tmp_path, "burst")
    assert figures["bits_ok"] == 254
    assert figures["prep_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["hold_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["burst1_prep_v"] == pytest.approx(0.0)
    assert figures["burst2_prep_v"] == pytest.approx(VDD)
    assert figures["starts_before_ready"] == early
    # the weak burst against the high-gain noise, the strong one against the low-gain noise
    assert figures["eye_weak_mv"] == pytest.approx(40, rel=0.01)
    assert figures["eye_strong_mv"] == pytest.approx(60, rel=0.01)
    assert figures["eye_weak_over_noise"] == pytest.approx(80, rel=0.01)
    assert figures["eye_strong_over_noise"] == pytest.approx(240, rel=0.01)


def write_noise_log(folder, high_mv, low_mv, extra=""):
    (folder / "run.log").write_text(
        f"Circuit: romtia\nnoise_high_mv = {high_mv}\n{extra}noise_low_mv = {low_mv}\nNote: done\n")


@pytest.mark.parametrize("log", [
    None,
    "noise_high_mv = 0.5\n",
    "noise_high_mv = 0.5\nnoise_low_mv = 0.25\nnoise_low_mv = 0.3\n",
    "noise_high_mv = 0.5\nnoise_low_mv = nan\n",
    "noise_high_mv = 0.5\nnoise_low_mv = \n",
    "noise_high_mv = 0.5\nnoise_low_mv = -0.25\n",
])
def test_post_burst_needs_both_noise_figures(tmp_path, log):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasureError):
        post.printed_figure(tmp_path, "noise_high_mv") and post.printed_figure(tmp_path, "noise_low_mv")


def test_clocked_starts_follow_the_clock():
    bursts = patterns.sequence("burst_long")
    for burst in bursts:
        cycles = (burst.start - patterns.CLOCK_FIRST_RISE - patterns.LAUNCH_DELAY) / patterns.CLOCK_PERIOD
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert bursts[0].start >= patterns.CLOCKED_FIRST_START
    for earlier, later in zip(bursts, bursts[1:]):
        assert later.start - earlier.end >= patterns.GUARD_TIME
    text = patterns.stimulus(bursts, "burst_long", clocked=True)
    assert "vclk_source clk_source 0 pulse(0 {vdd} 2.0000e-09" in text
    assert "vrst_source" in text and "vpd_source" in text


@pytest.mark.parametrize("rise, stop", [(5e-9, 40e-9), (85e-9, 120e-9)])
@pytest.mark.parametrize("delay_high, delay_low", [(0.2e-9, 0.3e-9), (0.3e-9, 0.2e-9)])
def test_post_switch(tmp_path, rise, stop, delay_high, delay_low):
    times = grid(stop, 5e-12)
    request = rise + 50e-12
    rows = []
    for t in times:
        level = VDD if t > request else 0.0
        start_high = VDD if t > request + delay_high else 0.0
        start_low = VDD if t > request + delay_low else 0.0
        high = exponential(t, request + delay_high, 300.0, 3500.0, 0.4e-9)
        low = exponential(t, request + delay_low, 3500.0, 250.0, 0.8e-9)
        rows.append((t, VDD, level, level, start_high, start_low, high, low))
    columns = ["vdd", "request_high", "request_low", "start_high", "start_low", "zt_high", "zt_low"]
    write_table(tmp_path / "switch.txt", columns, rows)
    figures = post.switch(tmp_path)
    high = 0.4 * math.log(3200 / 175)
    low = 0.8 * math.log(3250 / 12.5)
    assert figures["settle_high_from_start_ns"] == pytest.approx(high, rel=0.03)
    assert figures["settle_low_from_start_ns"] == pytest.approx(low, rel=0.03)
    assert figures["settle_high_ns"] == pytest.approx(high + delay_high * 1e9, rel=0.03)
    assert figures["settle_low_ns"] == pytest.approx(low + delay_low * 1e9, rel=0.03)
    assert figures["start_path_ns"] == pytest.approx(0.3, abs=0.01)
    assert figures["zt_high_final_ohm"] == pytest.approx(3500, rel=1e-3)


def test_post_wake(tmp_path):
    times = grid(300e-9, 50e-12)
    rows = []
    for t in times:
        pd = VDD if 20e-9 < t < 220e-9 else 0.0
        high = 3500.0 if t < 20e-9 else exponential(t, 220e-9, 0.0, 3500.0, 3e-9)
        low = 250.0 if t < 20e-9 else exponential(t, 220e-9, 0.0, 250.0, 6e-9)
        rows.append((t, VDD, pd, high, low))
    write_table(tmp_path / "wake.txt", ["vdd", "pd", "zt_high", "zt_low"], rows)
    figures = post.wake(tmp_path)
    assert figures["settle_high_ns"] == pytest.approx(3 * math.log(20), rel=0.03)
    assert figures["settle_low_ns"] == pytest.approx(6 * math.log(20), rel=0.03)


def test_post_startup(tmp_path):
    times = grid(60e-9, 20e-12)
    rows = [(t, VDD, VDD if t < 5e-9 else 0.0, exponential(t, 5e-9, 0.0, 8e-3, 2e-9)) for t in times]
    write_table(tmp_path / "startup.txt", ["vdd", "pd", "bias"], rows)
    figures = post.startup(tmp_path)
    assert figures["settle_ns"] == pytest.approx(2 * math.log(20), rel=0.03)
    assert figures["bias_final_mv"] == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("high, low", [(3e-3, 7e-3), (7e-3, 3e-3)])
def test_post_droop_takes_worst(tmp_path, high, low):
    rows = [(0.0, 0.0, VDD), (10e-6, high, VDD - low)]
    write_table(tmp_path / "droop.txt", ["hold_high", "hold_low"], rows)
    assert post.droop(tmp_path)["droop_mv"] == pytest.approx(7.0)


def test_post_main_fails_on_missing_record(tmp_path, capsys):
    assert post.main(["switch", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
    assert post.main(["nonsense", str(tmp_path)]) == 2
