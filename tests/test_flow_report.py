import pytest

from pearl import flow_report

CORNERS = """corner slow
worst slack max 27.690
worst slack min 0.380
corner fast
worst slack max 28.980
worst slack min -0.130
Startpoint: pd (input port clocked by clk_dig)
Corner: slow
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 4.
Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 3 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

DRC = """violation type: Short
	srcs: net1 net2
	bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2
violation type: Metal2.CutSpacing
	srcs: net3
	bbox = ( 5, 6 ) - ( 7, 8 ) on Layer Via2
"""


# SLACK
def test_each_corner_keeps_its_own_slacks():
    slacks = flow_report.corner_slacks(CORNERS)
    assert slacks["slow"] == {"setup": 27.69, "hold": 0.38}
    assert slacks["fast"] == {"setup": 28.98, "hold": -0.13}


def test_corner_order_does_not_matter():
    fast_first = "\n".join(CORNERS.splitlines()[3:6] + CORNERS.splitlines()[0:3])
    slacks = flow_report.corner_slacks(fast_first)
    assert slacks["slow"]["setup"] == 27.69
    assert slacks["fast"]["hold"] == -0.13


@pytest.mark.parametrize("text", [
    "",
    CORNERS.replace("corner fast", "corner typical"),
    CORNERS.replace("worst slack max 28.980", "worst slack max INF"),
    CORNERS.replace("worst slack min 0.380\n", ""),
    CORNERS.replace("worst slack max 27.690", "worst slack min 27.690"),
    CORNERS + "corner slow\nworst slack max 1\nworst slack min 1\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(text)


def test_overall_setup_needs_exactly_one_line():
    assert flow_report.overall_setup("worst slack max -1.25\n") == -1.25
    with pytest.raises(flow_report.ReportError):
        flow_report.overall_setup("worst slack max 1.0\nworst slack max 2.0\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.overall_setup("wns max 0.00\n")


# DERATE
def test_derate_known_answer():
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow_report.derate_pct(sdc) == 5.0


@pytest.mark.parametrize("early, late", [("0.9700", "1.0500"), ("0.9500", "1.0300")])
def test_derate_takes_the_smaller_side(early, late):
    sdc = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert flow_report.derate_pct(sdc) == 3.0


def test_derate_by_delay_kind():
    sdc = ("set_timing_derate -early -cell_delay 0.9000\n"
           "set_timing_derate -early -net_delay 0.9800\n"
           "set_timing_derate -late -cell_delay 1.1000\n"
           "set_timing_derate -late -net_delay 1.1000\n")
    assert flow_report.derate_pct(sdc) == 2.0


@pytest.mark.parametrize("sdc", [
    "",
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.95x\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early -data 0.9500\nset_timing_derate -late 1.0500\n",
])
def test_missing_or_garbled_derate_fails(sdc):
    with pytest.raises(flow_report.ReportError):
        flow_report.derate_pct(sdc)


# ROUTING
def test_route_violations_known_answer():
    assert flow_report.route_violations(DRC, ROUTE_LOG) == 3
    clean = ROUTE_LOG.replace("= 2.", "= 0.").replace("Found 1 net", "Found 0 net")
    assert flow_report.route_violations("", clean) == 0


@pytest.mark.parametrize("drc, log", [
    (DRC, ROUTE_LOG.replace("= 2.", "= 0.")),
    ("", ROUTE_LOG),
    (DRC, ""),
    (DRC, "\n".join(line for line in ROUTE_LOG.splitlines() if "ANT" not in line)),
])
def test_missing_or_disagreeing_route_report_fails(drc, log):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(drc, log)


def test_missing_flow_folder_fails(tmp_path):
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(tmp_path / "nothing")
    assert flow_report.main([str(tmp_path)]) == 1


def write_flow(root, finish="worst slack max 27.69\n"):
    base = "ihp-sg13g2/pearl_correct/base"
    files = {
        f"reports/{base}/6_finish_corners.rpt": CORNERS,
        f"reports/{base}/6_finish.rpt": finish,
        f"reports/{base}/5_route_drc.rpt": DRC,
        f"results/{base}/6_final.sdc": "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n",
        f"logs/{base}/5_2_route.log": ROUTE_LOG,
    }
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_figures_of_a_flow_folder(tmp_path, capsys):
    write_flow(tmp_path)
    assert flow_report.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == [
        "setup_slack_slow_ns = 27.69",
        "hold_slack_slow_ns = 0.38",
        "setup_slack_fast_ns = 28.98",
        "hold_slack_fast_ns = -0.13",
        "derate_pct = 5",
        "route_violations = 3",
    ]


def test_corners_must_agree_with_the_final_report(tmp_path):
    write_flow(tmp_path, finish="worst slack max 28.98\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(tmp_path)
