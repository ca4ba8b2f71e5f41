import re
from pathlib import Path

import pytest

from benches.calflow import ReportError, timing_slack, violations
from flow.derate import liberty, measure

CASES = Path(__file__).parent / "cases" / "calflow"


def case(name):
    return (CASES / name).read_text()


def swap_paths(text):
    head, first, second = re.split(r"\n(?=Startpoint:)", text.strip())
    return "\n".join([head, second, first]) + "\n"


# SLACK
def test_setup_slack_of_the_slow_report():
    assert timing_slack(case("setup_slow.rpt"), "slow") == pytest.approx(143.172, abs=1e-6)


def test_hold_slack_of_the_fast_report():
    assert timing_slack(case("hold_fast.rpt"), "fast") == pytest.approx(0.140, abs=1e-6)


@pytest.mark.parametrize("name, corner, worst", [("setup_slow.rpt", "slow", 143.172), ("hold_fast.rpt", "fast", 0.140)])
def test_path_order_does_not_matter(name, corner, worst):
    assert timing_slack(swap_paths(case(name)), corner) == pytest.approx(worst, abs=1e-6)


def test_worst_slack_that_is_not_the_least_path_fails():
    text = case("setup_slow.rpt").replace("worst slack max 143.172", "worst slack max 1976.814")
    with pytest.raises(ReportError):
        timing_slack(text, "slow")


def test_negative_slack_is_read_with_its_sign():
    text = case("hold_fast.rpt").replace("worst slack min 0.140", "worst slack min -0.140")
    text = text.replace("0.140   slack (MET)", "-0.140   slack (VIOLATED)")
    assert timing_slack(text, "fast") == pytest.approx(-0.140, abs=1e-6)


@pytest.mark.parametrize("name, corner", [("hold_fast.rpt", "slow"), ("setup_slow.rpt", "fast")])
def test_swapped_reports_fail(name, corner):
    with pytest.raises(ReportError):
        timing_slack(case(name), corner)


def test_slow_report_timed_with_the_fast_view_fails():
    text = case("setup_slow.rpt").replace("ss_n40C_1v28", "ff_n40C_1v95")
    with pytest.raises(ReportError):
        timing_slack(text, "slow")


def test_min_paths_in_a_setup_report_fail():
    text = case("setup_slow.rpt").replace("Path Type: max", "Path Type: min")
    with pytest.raises(ReportError):
        timing_slack(text, "slow")


@pytest.mark.parametrize("line", ["worst slack max 143.172\n", "corner slow\n", "calflow setup report\n"])
def test_missing_section_fails(line):
    with pytest.raises(ReportError):
        timing_slack(case("setup_slow.rpt").replace(line, ""), "slow")


def test_report_without_paths_fails():
    text = case("hold_fast.rpt").split("Startpoint:")[0]
    with pytest.raises(ReportError):
        timing_slack(text, "fast")


@pytest.mark.parametrize("old, new", [("worst slack max 143.172", "worst slack max 14x.172"),
                                      ("143.172   slack (MET)", "143.1.72   slack (MET)")])
def test_garbled_slack_fails(old, new):
    with pytest.raises(ReportError):
        timing_slack(case("setup_slow.rpt").replace(old, new), "slow")


# VIOLATIONS
def test_clean_route_counts_zero():
    assert violations(case("route_clean.log"), case("route_drc_empty.rpt"), case("routing_clean.rpt")) == 0


def test_violations_add_up():
    assert violations(case("route_dirty.log"), case("route_drc_two.rpt"), case("routing_dirty.rpt")) == 6


def test_last_router_iteration_counts():
    assert violations(case("route_clean.log"), case("route_drc_empty.rpt"), case("routing_dirty.rpt")) == 4


def test_log_and_drc_report_that_disagree_fail():
    with pytest.raises(ReportError):
        violations(case("route_clean.log"), case("route_drc_two.rpt"), case("routing_clean.rpt"))


def test_missing_router_count_fails():
    log = "\n".join(line for line in case("route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError):
        violations(log, case("route_drc_empty.rpt"), case("routing_clean.rpt"))


@pytest.mark.parametrize("line", ["antenna nets 0\n", "unrouted nets 0\n"])
def test_missing_routing_line_fails(line):
    with pytest.raises(ReportError):
        violations(case("route_clean.log"), case("route_drc_empty.rpt"), case("routing_clean.rpt").replace(line, ""))


@pytest.mark.parametrize("old, new", [("antenna nets 1", "antenna nets one"), ("unrouted nets 3", "unrouted nets 3.5")])
def test_garbled_count_fails(old, new):
    with pytest.raises(ReportError):
        violations(case("route_dirty.log"), case("route_drc_two.rpt"), case("routing_dirty.rpt").replace(old, new))


def test_garbled_router_count_fails():
    log = case("route_clean.log").replace("violations = 0.", "violations = O.")
    with pytest.raises(ReportError):
        violations(log, case("route_drc_empty.rpt"), case("routing_clean.rpt"))


# SUPPLY DERATE


def cells():
    return liberty.read_cells(CASES / "two_cells.lib", ["case_inv", "case_or2"])


@pytest.mark.parametrize("slew, load, delay", [(0.6, 0.006, 0.5), (0.1, 0.011, 0.4), (0.35, 0.001, 0.3)])
def test_table_interpolation(slew, load, delay):
    rise = [arc for arc in liberty.delay_arcs(cells()["case_inv"], slew, load) if arc[3] == "rise"]
    assert rise[0][0] == pytest.approx(delay, abs=1e-9)


def test_outside_the_table_fails():
    with pytest.raises(ValueError):
        liberty.delay_arcs(cells()["case_inv"], 2.0, 0.005)


@pytest.mark.parametrize("order", [["case_inv", "case_or2"], ["case_or2", "case_inv"]])
def test_slowest_arc_in_either_order(order):
    parsed = cells()
    (delay, output, pin, edge, _, _), name = measure.slowest_arc({n: parsed[n] for n in order}, 0.6, 0.006)[0]
    assert (name, pin, output, edge) == ("case_or2", "B", "X", "fall")
    assert delay == pytest.approx(2.3, abs=1e-9)


def test_missing_cell_fails():
    with pytest.raises(KeyError):
        liberty.read_cells(CASES / "two_cells.lib", ["case_nand2"])


def test_side_inputs_sensitise_the_arc():
    assert measure.side_inputs(cells()["case_or2"], "X", "A") == {"B": 0}


def test_junction_areas_are_added():
    text = ".subckt cell A Y VGND VNB VPB VPWR\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n"
    netlist, ports = measure.cell_netlist(text, "cell")
    assert ports == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    assert "ad=0.1218 as=0.1218 pd=1.42 ps=1.42" in netlist


def test_delay_is_read():
    assert measure.read_delay("x\ndelay_ns = 11.0275\n", 0, "macro") == pytest.approx(11.0275)


@pytest.mark.parametrize("output, returncode", [("delay_ns = 11.0275\n", 1), ("no measure\n", 0),
                                                ("delay_ns = 11.02.75\n", 0), ("delay_ns = -3.1\n", 0)])
def test_bad_delay_fails(output, returncode):
    with pytest.raises(RuntimeError):
        measure.read_delay(output, returncode, "macro")
