import pytest

from romtia_measure import flow
from romtia_measure.waveform import MeasureError

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

STA_LOG = """\
worst slack max {setup}
worst slack min {hold}
pins of start_req: start_gate/A _27_/A_N
pins of start: {start_pins}
start gate: {cell}
"""


def sta(setup="1.5733", hold="0.0918", start_pins="start_gate/X", cell="sg13g2_and2_2"):
    return STA_LOG.format(setup=setup, hold=hold, start_pins=start_pins, cell=cell)


def test_route_violations_last_count():
    assert flow.route_violations(ROUTE_LOG.format(last=0), "") == 0
    report = "violation type: Short\n  bbox\nviolation type: Metal2 spacing\n"
    assert flow.route_violations(ROUTE_LOG.format(last=2), report) == 2


def test_route_report_must_agree():
    with pytest.raises(MeasureError):
        flow.route_violations(ROUTE_LOG.format(last=0), "violation type: Short\n")


def test_unfinished_routing_fails():
    with pytest.raises(MeasureError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "")


def test_slack_known_answer():
    assert flow.parse_sta(sta()) == {"setup": 1.5733, "hold": 0.0918}


def test_setup_and_hold_not_swapped():
    text = "worst slack min -0.25\nworst slack max 3.5\n" + "\n".join(sta().splitlines()[2:])
    assert flow.parse_sta(text) == {"setup": 3.5, "hold": -0.25}


@pytest.mark.parametrize("text", [
    sta(setup="n/a"),
    "\n".join(sta().splitlines()[1:]),
    sta() + "worst slack max 2.0\n",
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(MeasureError):
        flow.parse_sta(text)


def test_resized_start_gate_fails():
    with pytest.raises(MeasureError):
        flow.parse_sta(sta(cell="sg13g2_and2_1"))


def test_buffered_start_fails():
    with pytest.raises(MeasureError):
        flow.parse_sta(sta(start_pins="output1/X"))
