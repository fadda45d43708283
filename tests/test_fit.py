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

def write_records(folder, zt_high=4800.0, zt_low=123.0):
    frequencies, high_re, high_im = sweep(zt_high, 820e6, 0.72)
    _, low_re, low_im = sweep(zt_low, 1.9e9, 0.54)
    lines = ["frequency high_re high_im low_re low_im"]
    lines += [f"{f:.9e} {a:.9e} {b:.9e} {c:.9e} {d:.9e}"
              for f, a, b, c, d in zip(frequencies, high_re, high_im, low_re, low_im)]
    (folder / "char_ac.txt").write_text("\n".join(lines) + "\n")
    (folder / "char_ac.log").write_text(
        "vcm_high = 0.38\noffset_high_mv = 2.5\noffset_low_mv = -1.5\niin_high = 0.49\n")

    times = grid(40e-9, 5e-12)
    start = [0.0 if t < 4e-9 else 1.2 for t in times]
    to_high = exponential(times, 4e-9, zt_low, zt_high, 0.4e-9)
    to_low = exponential(times, 4e-9, zt_high, zt_low, 0.2e-9)
    lines = ["time vdd start zt_high zt_low"]
    lines += [f"{t:.9e} 1.2 {s:.9e} {a:.9e} {b:.9e}"
              for t, s, a, b in zip(times, start, to_high, to_low)]
    (folder / "char_switch.txt").write_text("\n".join(lines) + "\n")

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
    assert parameters["zt_low"] == pytest.approx(123, rel=0.01)
    assert parameters["q_high"] == pytest.approx(0.72, rel=0.01)
    assert parameters["tau_to_high"] == pytest.approx(0.4e-9, rel=0.02)
    assert parameters["tau_to_low"] == pytest.approx(0.2e-9, rel=0.02)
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
            fields[4] = f"{123.0 * (1 + 0.2 * math.sin(t * 2e9)):.9e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    parameters, extra = fit.fit(tmp_path)
    assert parameters["tau_to_low"] is None
    assert parameters["tau_to_high"] == pytest.approx(0.4e-9, rel=0.02)
    assert len(extra["unsettled"]) == 1 and "low gain" in extra["unsettled"][0]


def test_fit_from_records_settles(tmp_path):
    write_records(tmp_path)
    assert fit.fit(tmp_path)[1]["unsettled"] == []


@pytest.mark.parametrize("name", ["char_ac.txt", "char_ac.log", "char_switch.txt", "char_wake.txt"])
def test_fit_refuses_missing_record(tmp_path, name):
    write_records(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        fit.fit(tmp_path)


@pytest.mark.parametrize("name", ["char_ac.txt", "char_switch.txt", "char_wake.txt"])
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

def test_held_gain_steps_at_each_start_edge():
    bursts = patterns.sequence("model")
    assert len(bursts) == 100
    assert [b.kind for b in bursts[:3]] == ["strong", "weak", "strong"]
    assert sum(len(b.bits) - patterns.PREAMBLE_BITS for b in bursts) == 12700
    points = patterns.held_gain_points(bursts)
    # the first edge switches from the other gain, to low gain for a strong burst
    assert points[0] == (0.0, 0.0)
    assert points[2] == (pytest.approx(bursts[0].start + 100e-12), 1.0)
    assert points[4] == (pytest.approx(bursts[1].start + 100e-12), 0.0)
    text = patterns.stimulus(bursts, "model", held=True)
    assert "\n+ " in text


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
