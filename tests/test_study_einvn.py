import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "study", "compare"))
import einvn

GOOD = "\n".join(f"{name:<20}=  {50 + index}e-12 targ=  1.0e-09 trig=  1.0e-09"
                 for index, name in enumerate(einvn.FIGURES))


def test_reads_every_measure():
    values = einvn.parse("Circuit: title\n" + GOOD + "\n")
    assert values["cr_fall"] == pytest.approx(50e-12)
    assert values["kit_slew_rise"] == pytest.approx(57e-12)


def test_failed_measure_fails():
    with pytest.raises(einvn.StudyError, match="ngspice"):
        einvn.parse(GOOD + "\nError: measure  cr_fall  trig(TARG) : out of interval\n")


def test_missing_measure_fails():
    with pytest.raises(einvn.StudyError, match="missing.*kit_rise"):
        einvn.parse("\n".join(line for line in GOOD.splitlines() if not line.startswith("kit_rise ")))


def test_garbled_measure_fails():
    with pytest.raises(einvn.StudyError, match="cannot read"):
        einvn.parse(GOOD.replace("51e-12", "5x1e-12"))


def test_delay_limits():
    with pytest.raises(einvn.StudyError, match="outside"):
        einvn.parse(GOOD.replace("50e-12", "-1e-12"))
    with pytest.raises(einvn.StudyError, match="outside"):
        einvn.parse(GOOD.replace("50e-12", "1.01e-09"))
    einvn.parse(GOOD.replace("50e-12", "0.99e-09"))


def test_corner_deck_sets_the_corner():
    deck = ".param vdd = 1.2\n.temp 25\n.lib cornerMOSlv.lib mos_tt\n"
    assert einvn.corner_deck(deck, "ss") == ".param vdd = 1.08\n.temp 125\n.lib cornerMOSlv.lib mos_ss\n"
    assert einvn.corner_deck(deck, "tt") == deck
