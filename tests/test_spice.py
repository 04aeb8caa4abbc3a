import re

import pytest

from fithel.spice import OutputError, measures, printed, sections

HEADING = re.compile(r"^point (\S+) (\S+)$")
OUTPUT = """Circuit: cell
point 1.08 125
delay_1             =  4.210000e-11 targ=  2.042100e-09 trig=  2.000000e-09
charge_1            = -3.100000e-14 from=  2.000000e-09 to=  4.000000e-09
q_low               =  1.070000e+00 at=  3.100000e-09
point 1.20 25
delay_1             =  3.150000e-11 targ=  2.031500e-09 trig=  2.000000e-09
"""


def test_sections_split_at_each_heading():
    found = sections(OUTPUT, HEADING)
    assert list(found) == [("1.08", "125"), ("1.20", "25")]
    assert "q_low" in found["1.08", "125"] and "q_low" not in found["1.20", "25"]


def test_heading_printed_twice_fails():
    with pytest.raises(OutputError, match="'point 1.20 25' printed twice"):
        sections(OUTPUT + "point 1.20 25\n", HEADING)


def test_measures_keep_their_windows():
    found = measures(sections(OUTPUT, HEADING)["1.08", "125"], ["delay_1", "charge_1", "q_low"])
    assert found["delay_1"].value == pytest.approx(4.21e-11) and found["delay_1"].window is None
    assert found["charge_1"].value == pytest.approx(-3.1e-14)
    assert found["charge_1"].window == pytest.approx(2e-9)
    assert found["q_low"].value == pytest.approx(1.07) and found["q_low"].window is None


@pytest.mark.parametrize("text, message", [
    ("delay_1 = 4.2e-11\n", "1 of 2 measures missing, the first charge_1"),
    ("delay_1 = 4.2e-11\ndelay_1 = 4.3e-11\ncharge_1 = 1\n", "measure delay_1 printed twice"),
    ("delay_1 = 4.2x-11\ncharge_1 = 1\n", "measure delay_1: unparsed value"),
    ("delay_1 = nan\ncharge_1 = 1\n", "measure delay_1: not finite"),
    ("delay_1 = 4.2e-11 targ= 2e-9 trig=\ncharge_1 = 1\n", "unparsed measure line"),
    ("delay_1 = 4.2e-11\ncharge_1 = 1 from= 2e-9 to= x\n", "measure charge_1: to: unparsed value"),
    ("", "2 of 2 measures missing"),
])
def test_garbled_measures_fail(text, message):
    with pytest.raises(OutputError, match=message):
        measures(text, ["delay_1", "charge_1"])


def test_printed_values_read_back():
    text = "v(q) = 1.200000e+00\nvdd#branch = -3.5e-12\nv(x0.inner)[last] = 2.0e-08\n"
    assert printed(text, ["v(q)", "vdd#branch", "v(x0.inner)"]) == {
        "v(q)": 1.2, "vdd#branch": -3.5e-12, "v(x0.inner)": 2e-08}


@pytest.mark.parametrize("text, message", [
    ("v(q) = 1.2\n", "1 of 2 values missing, the first vdd#branch"),
    ("v(q) = 1.2\nv(q)[last] = 1.1\nvdd#branch = 0\n", "v\\(q\\) printed twice"),
    ("v(q) = 1.2 V\nvdd#branch = 0\n", "unparsed printed line"),
    ("v(q) = inf\nvdd#branch = 0\n", "v\\(q\\): not finite"),
])
def test_garbled_printed_values_fail(text, message):
    with pytest.raises(OutputError, match=message):
        printed(text, ["v(q)", "vdd#branch"])
