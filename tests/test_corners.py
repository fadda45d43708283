import pytest

from romtia_measure import corners


def test_slow_cold_lines():
    text = corners.corner_lines(corners.corners()["slow_cold"])
    assert ".lib cornerMOSlv.lib mos_ss" in text
    assert ".lib cornerRES.lib res_wcs" in text
    assert ".lib cornerCAP.lib cap_wcs" in text
    assert ".temp -40" in text
    assert ".param vsup=1.08" in text


def test_typical_passives_default_to_typical():
    text = corners.corner_lines(corners.corners()["typical"])
    assert "res_typ" in text and "cap_typ" in text and "mos_tt" in text


def test_unknown_process_refused():
    with pytest.raises(ValueError):
        corners.corner_lines({"name": "x", "process": "nokit", "vdd": 1.2, "temp": 27})


def test_unknown_corner_is_usage_error(capsys):
    assert corners.main(["nowhere"]) == 2
    assert corners.main(["fast_hot"]) == 0
    assert "mos_ff" in capsys.readouterr().out


def test_crossings_are_known():
    text = corners.corner_lines(corners.corners()["sf_low_cold"])
    assert "mos_sf" in text and "res_wcs" in text and ".temp -40" in text
    assert "vsup=1.08" in text


def test_corner_defined_twice_refused(tmp_path):
    first = tmp_path / "first.toml"
    first.write_text('[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(ValueError):
        corners.corners((first, first))


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        corners.corners((tmp_path / "none.toml",))
