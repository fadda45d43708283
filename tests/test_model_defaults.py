import pytest

from romtia_measure import fit, model_bench, model_defaults
from romtia_measure.waveform import MeasureError

from test_fit import write_records

MODULE = """module m(a);
    // gains
    parameter real zt_high = 4841.1 from (0:inf);
    parameter real zt_low = 137.08 from (0:inf);
    parameter real tau_wake = 4.3028e-9 from (0:inf);
    parameter real offset_high = 0;
    parameter real rin = 20 from (0:inf);
    real parameter_like = 3;
endmodule
"""


def test_read_takes_every_default():
    assert model_defaults.read(MODULE) == {
        "zt_high": 4841.1, "zt_low": 137.08, "tau_wake": 4.3028e-9, "offset_high": 0.0, "rin": 20.0}


@pytest.mark.parametrize("text", [
    MODULE.replace("137.08", "137,08"),
    MODULE.replace("4.3028e-9", "4.3028x-9"),
    MODULE + "    parameter real zt_low = 90;\n",
    "module m(a);\nendmodule\n",
    ""])
def test_read_refuses_garbled_or_empty(text):
    with pytest.raises(MeasureError):
        model_defaults.read(text)


@pytest.mark.parametrize("value, text", [
    (4693.79, "4693.8"), (0.719888, "0.71989"), (815.762e6, "815.76e6"),
    (0.299412e-9, "299.41e-12"), (20.0531e-12, "20.053e-12"), (-4.56643e-11, "-45.664e-12"),
    (999.996e6, "1e9"), (0.02, "0.02"), (0, "0")])
def test_literal(value, text):
    assert model_defaults.literal(value) == text


def test_write_replaces_only_the_named_defaults():
    text = model_defaults.write(MODULE, {"zt_low": 88.2387, "tau_wake": 3.85819e-9})
    values = model_defaults.read(text)
    assert values["zt_low"] == 88.239
    assert values["tau_wake"] == pytest.approx(3.8582e-9, rel=1e-9)
    assert values["zt_high"] == 4841.1
    assert "    parameter real zt_low = 88.239 from (0:inf);\n" in text
    assert text.replace("88.239", "137.08").replace("3.8582e-9", "4.3028e-9") == MODULE


def test_write_refuses_a_name_that_is_no_parameter():
    with pytest.raises(MeasureError):
        model_defaults.write(MODULE, {"zt_middle": 1000.0})


def test_furthest_is_relative_to_the_fit():
    defaults = {"zt_high": 4800.0, "zt_low": 180.0}
    # a default twice the fit is 100% off, and one of the opposite sign 200%
    assert model_defaults.furthest(defaults, {"zt_high": 4800.0, "zt_low": 90.0}) == ("zt_low", 100.0)
    assert model_defaults.furthest(defaults, {"zt_high": -4800.0, "zt_low": 180.0}) == ("zt_high", 200.0)


@pytest.mark.parametrize("order", [1, -1])
def test_furthest_picks_the_worst_in_either_order(order):
    defaults = {"zt_high": 4841.1, "zt_low": 137.08, "tau_wake": 4.3028e-9}
    fitted = dict(list({"zt_high": 4693.79, "zt_low": 88.2387, "tau_wake": 3.85819e-9}.items())[::order])
    name, distance = model_defaults.furthest(defaults, fitted)
    assert name == "zt_low"
    assert distance == pytest.approx((137.08 / 88.2387 - 1) * 100)


def test_furthest_takes_offsets_against_a_millivolt():
    defaults = {"offset_high": 0.0, "zt_high": 4693.8}
    assert model_defaults.furthest(defaults, {"offset_high": -4.6e-11, "zt_high": 4693.79})[0] == "zt_high"
    name, distance = model_defaults.furthest(defaults, {"offset_high": 0.5e-3, "zt_high": 4693.8})
    assert name == "offset_high" and distance == pytest.approx(50)


@pytest.mark.parametrize("fitted", [
    {"zt_high": None}, {"zt_middle": 1000.0}, {"zt_high": 0.0}, {}])
def test_furthest_refuses_what_it_cannot_compare(fitted):
    with pytest.raises(MeasureError):
        model_defaults.furthest({"zt_high": 4800.0}, fitted)


def test_shipped_model_has_a_default_for_every_fitted_parameter(tmp_path):
    write_records(tmp_path)
    parameters, _ = fit.fit(tmp_path)
    defaults = model_defaults.read(model_defaults.MODEL.read_text())
    assert set(parameters) <= set(defaults)


def test_generator_writes_the_fit(tmp_path):
    write_records(tmp_path, zt_strong=88.0)
    model = tmp_path / "model.va"
    model.write_text(model_defaults.MODEL.read_text())
    assert model_defaults.main([str(tmp_path), str(model)]) == 0
    parameters, _ = fit.fit(tmp_path)
    name, distance = model_defaults.furthest(model_defaults.read(model.read_text()), parameters)
    assert distance < 0.01
    assert model_defaults.read(model.read_text())["zt_low"] == pytest.approx(88, rel=0.005)


def test_generator_refuses_missing_or_unsettled_records(tmp_path):
    model = tmp_path / "model.va"
    model.write_text(MODULE)
    assert model_defaults.main([str(tmp_path), str(model)]) == 1
    write_records(tmp_path, zt_strong=88.0)
    path = tmp_path / "char_transfer.txt"
    lines = path.read_text().splitlines()
    # the strong levels drift to the record's end
    rows = [lines[0]] + [" ".join(fields[:-1] + [f"{float(fields[-1]) * (1 + float(fields[0]) * 5e6):.9e}"])
                         for fields in (line.split() for line in lines[1:])]
    path.write_text("\n".join(rows) + "\n")
    assert model_defaults.main([str(tmp_path), str(model)]) == 1
    assert model.read_text() == MODULE


def test_bench_prints_the_distance(tmp_path, capsys):
    model = tmp_path / "model.va"
    model.write_text(MODULE)
    model_bench.compare_defaults({"zt_high": 4841.1, "zt_low": 88.2387}, model)
    lines = capsys.readouterr().out.splitlines()
    assert "zt_low" in lines[0]
    assert lines[1] == f"defaults_from_fit_pct = {(137.08 / 88.2387 - 1) * 100:.6g}"


def test_bench_prints_no_distance_for_an_incomplete_fit(tmp_path, capsys):
    model = tmp_path / "model.va"
    model.write_text(MODULE)
    model_bench.compare_defaults({"zt_high": 4841.1, "zt_low": None}, model)
    assert "defaults_from_fit_pct" not in capsys.readouterr().out
