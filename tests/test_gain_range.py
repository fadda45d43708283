import pytest

from romtia_measure import gain_range, patterns
from romtia_measure.waveform import interpolate


def levels(gain):
    bursts, text = gain_range.stimulus(gain)
    points = gain_range.photocurrent(bursts, [one * 1e-6 for one in gain_range.ONES_UA])
    times = [t for t, _ in points]
    values = [v for _, v in points]
    return bursts, text, times, values


@pytest.mark.parametrize("gain", ["high", "low"])
def test_each_burst_at_its_own_level(gain):
    bursts, _, times, values = levels(gain)
    for burst, one in zip(bursts, gain_range.ONES_UA):
        for index in (0, 1, 40, len(burst.bits) - 1):
            middle = burst.bit_start(index) + patterns.BIT_TIME / 2
            expected = one * 1e-6 if burst.bits[index] else one * 1e-7
            assert interpolate(times, values, middle) == pytest.approx(expected)
    assert values[-1] == 0 and times[-1] == pytest.approx(bursts[-1].end + patterns.OPTICAL_EDGE)


def test_points_move_forward():
    _, _, times, _ = levels("high")
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("gain, share", [("high", "0"), ("low", "1")])
def test_gain_held_on_vgain(gain, share):
    _, text, _, _ = levels(gain)
    assert f"vgain_source vgain_source 0 {{vdd*{share}}}" in text
    assert f".param hold_start_share={share}" in text


def test_unknown_gain_fails():
    with pytest.raises(KeyError):
        gain_range.stimulus("medium")


def test_run_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert gain_range.main() == 2
