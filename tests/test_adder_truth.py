import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "study", "adder"))
import truth


def expected(cell, vector):
    spec = truth.CELLS[cell]
    count = len(spec["inputs"])
    inputs = tuple(vector >> (count - 1 - index) & 1 for index in range(count))
    levels = dict(zip(spec["inputs"], inputs))
    for name, function in dict(spec["outputs"], **spec["probes"]).items():
        levels[name] = function(*inputs)
    return levels


def make_log(cell, vdd, order=range(8), changes=None):
    lines = ["Circuit: * truth table", f"steps = {len(order)}"]
    for step, vector in enumerate(order):
        lines.append(f"out_level           =  {vdd:e}")
        for name, bit in expected(cell, vector).items():
            lines.append(f"{name.lower()}_{step} = {bit * vdd:g}")
        lines.append(f"ok_x_{step} = 1")
    text = "\n".join(lines) + "\n"
    for old, new in (changes or {}).items():
        assert old in text
        text = text.replace(old, new)
    return text


def verdict(log, cell, vdd):
    return truth.summary(truth.judge(truth.parse(log, cell), cell, vdd), cell, vdd)


def passed(log, cell, vdd):
    return all(vector[4] for vector in verdict(log, cell, vdd))


@pytest.mark.parametrize("cell", sorted(truth.CELLS))
def test_good_log_passes(cell):
    vectors = verdict(make_log(cell, 1.2), cell, 1.2)
    assert [vector[0] for vector in vectors] == list(range(8))
    assert all(vector[2] == 1 and vector[4] for vector in vectors)


def test_levels_are_read():
    vectors = verdict(make_log("crfa14_1", 1.08, changes={"h_0 = 0\n": "h_0 = 0.371\n"}), "crfa14_1", 1.08)
    assert vectors[3][1] == (0, 1, 1)
    assert vectors[3][3] == {"SUM": 0, "COUT": pytest.approx(1.08), "H": pytest.approx(1.08)}
    assert vectors[0][3]["H"] == pytest.approx(0.371)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_high_output_limit(vdd):
    # vector 1 (A B CIN = 0 0 1) has SUM high
    edge = f"sum_1 = {vdd:g}\n"
    assert passed(make_log("crfa14_1", vdd, changes={edge: f"sum_1 = {0.9 * vdd:.4f}\n"}), "crfa14_1", vdd)
    assert not passed(make_log("crfa14_1", vdd, changes={edge: f"sum_1 = {0.9 * vdd - 0.001:.4f}\n"}),
                      "crfa14_1", vdd)
    assert passed(make_log("crfa14_1", vdd, changes={edge: f"sum_1 = {1.1 * vdd:.4f}\n"}), "crfa14_1", vdd)
    assert not passed(make_log("crfa14_1", vdd, changes={edge: f"sum_1 = {1.1 * vdd + 0.001:.4f}\n"}),
                      "crfa14_1", vdd)


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_low_output_limit(vdd):
    # vector 2 (A B CIN = 0 1 0) has COUT low
    edge = "cout_2 = 0\n"
    assert passed(make_log("crfa14_1", vdd, changes={edge: f"cout_2 = {0.1 * vdd:.4f}\n"}), "crfa14_1", vdd)
    assert not passed(make_log("crfa14_1", vdd, changes={edge: f"cout_2 = {0.1 * vdd + 0.001:.4f}\n"}),
                      "crfa14_1", vdd)
    assert passed(make_log("crfa14_1", vdd, changes={edge: f"cout_2 = {-0.1 * vdd:.4f}\n"}), "crfa14_1", vdd)
    assert not passed(make_log("crfa14_1", vdd, changes={edge: f"cout_2 = {-0.1 * vdd - 0.001:.4f}\n"}),
                      "crfa14_1", vdd)


def test_probe_is_never_judged():
    assert passed(make_log("crfa14_1", 1.2, changes={"h_0 = 0\n": "h_0 = 0.6\n"}), "crfa14_1", 1.2)


def test_mux_low_limit():
    # vector 5 (S D1 D0 = 1 0 1) has Y low
    assert passed(make_log("crmux2_pt_1", 1.08, changes={"y_5 = 0\n": "y_5 = 0.108\n"}), "crmux2_pt_1", 1.08)
    assert not passed(make_log("crmux2_pt_1", 1.08, changes={"y_5 = 0\n": "y_5 = 0.109\n"}), "crmux2_pt_1", 1.08)


@pytest.mark.parametrize("levels", [("1.15", "1.17"), ("1.17", "1.15")])
def test_worst_arrival_is_kept_in_either_order(levels):
    log = make_log("crfa14_1", 1.2, order=[1, 0, 1] + list(range(2, 8)),
                   changes={"sum_0 = 1.2\n": f"sum_0 = {levels[0]}\n", "sum_2 = 1.2\n": f"sum_2 = {levels[1]}\n"})
    vectors = verdict(log, "crfa14_1", 1.2)
    assert vectors[1][2] == 2
    assert vectors[1][3]["SUM"] == pytest.approx(1.15)


@pytest.mark.parametrize("levels", [("0.02", "0.05"), ("0.05", "0.02")])
def test_worst_low_arrival_is_kept_in_either_order(levels):
    log = make_log("crfa14_1", 1.2, order=[0, 1, 0] + list(range(2, 8)),
                   changes={"sum_0 = 0\n": f"sum_0 = {levels[0]}\n", "sum_2 = 0\n": f"sum_2 = {levels[1]}\n"})
    assert verdict(log, "crfa14_1", 1.2)[0][3]["SUM"] == pytest.approx(0.05)


def test_failed_arrival_fails_its_vector():
    log = make_log("crfa14_1", 1.2, order=[1, 0, 1] + list(range(2, 8)), changes={"sum_2 = 1.2\n": "sum_2 = 1.0\n"})
    vectors = verdict(log, "crfa14_1", 1.2)
    assert not vectors[1][4]
    assert all(vector[4] for vector in vectors if vector[0] != 1)


def test_missing_line_fails():
    log = make_log("crfa14_1", 1.2).replace("cout_5 = 1.2\n", "")
    with pytest.raises(truth.StudyError, match="missing.*cout_5"):
        truth.parse(log, "crfa14_1")


def test_missing_step_count_fails():
    with pytest.raises(truth.StudyError, match="how many steps"):
        truth.parse(make_log("crfa14_1", 1.2).replace("steps = 8\n", ""), "crfa14_1")


@pytest.mark.parametrize("garbled", ["sum_3 = 0.0x1", "sum_3 = 1.2.0", "sum_3 = ", "sum_3 = nan"])
def test_garbled_number_fails(garbled):
    log = make_log("crfa14_1", 1.2).replace("sum_3 = 0\n", garbled + "\n")
    with pytest.raises(truth.StudyError, match="cannot read"):
        truth.parse(log, "crfa14_1")


def test_line_printed_twice_fails():
    log = make_log("crfa14_1", 1.2)
    with pytest.raises(truth.StudyError, match="twice"):
        truth.parse(log + "sum_3 = 0\n", "crfa14_1")


def test_ngspice_error_fails():
    log = make_log("crfa14_1", 1.2) + "Error: measure  out_sum  find(AT) : out of interval\n"
    with pytest.raises(truth.StudyError, match="ngspice"):
        truth.parse(log, "crfa14_1")


def test_input_between_rails_fails():
    log = make_log("crfa14_1", 1.2, changes={"a_5 = 1.2\n": "a_5 = 0.6\n"})
    with pytest.raises(truth.StudyError, match="input A of step 5"):
        verdict(log, "crfa14_1", 1.2)


def test_vector_never_applied_fails():
    log = make_log("crfa14_1", 1.2, order=[0, 1, 2, 3, 4, 5, 6, 6])
    with pytest.raises(truth.StudyError, match="vector 7"):
        verdict(log, "crfa14_1", 1.2)


def test_corner_deck_sets_corner_and_cell():
    deck = ".param vdd = 1.2\n.temp 25\n.lib cornerMOSlv.lib mos_tt\nxdut d0 d1 s y vdd 0 crmux2_cmos_1\n"
    assert truth.corner_deck(deck, "ss", "crmux2_tg_1") == (
        ".param vdd = 1.08\n.temp 125\n.lib cornerMOSlv.lib mos_ss\nxdut d0 d1 s y vdd 0 crmux2_tg_1\n")
    assert truth.corner_deck(deck, "tt", "crmux2_cmos_1") == deck


def test_device_lines_become_instances():
    cdl = ("* cell: Y = !A\n.SUBCKT cell A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
           "MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n.ENDS\n")
    assert truth.spice_from_cdl(cdl) == cdl.replace("MN0 ", "XMN0 ")
