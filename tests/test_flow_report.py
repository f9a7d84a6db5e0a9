import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "report.py")
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)

FINISH = """finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 0.39

finish report_checks -path_delay min
Corner: fast
                                  0.11   slack (MET)
Corner: fast
                                  0.20   slack (MET)

finish report_checks -path_delay max
Corner: slow
                                  0.39   slack (MET)
"""

POWER = """Annotated 7347 pin activities.
vcd          7347
unannotated     0
Group                  Internal  Switching    Leakage      Total
Total                  2.66e-03   4.31e-04   4.72e-07   3.10e-03 100.0%
"""

DIODE_POWER = POWER.replace("unannotated     0\n", "unannotated     1\nUnannotated pins:\n ANTENNA_1/A\n")

FINAL_DEF = """VERSION 5.8 ;
DESIGN pll_logic ;
COMPONENTS 2 ;
    - ANTENNA_1 sg13g2_antennanp + PLACED ( 158880 170100 ) N ;
    - band_search.done$_DFF_PN0_ sg13g2_dfrbpq_1 + PLACED ( 98400 219240 ) FS ;
END COMPONENTS
END DESIGN
"""


def make_work(folder, **changes):
    files = {
        "logs/5_2_route.log": "[INFO DRT-0199]   Number of violations = 8.\n[INFO DRT-0199]   Number of violations = 0.\n",
        "reports/5_route_drc.rpt": "",
        "logs/6_report.json": json.dumps({"finish__timing__setup__ws": 0.393, "finish__timing__hold__ws": 0.1055}),
        "reports/6_finish.rpt": FINISH,
        "logs/6_report.log": "Design area 34650 um^2 44% utilization.\n",
        "results/6_final.def": FINAL_DEF,
    }
    activity = {
        "replay.log": "replay: LOCKED from cycle 2250\nreplay: 4250 cycles, 0 mismatches\n",
        "power.log": POWER,
    }
    for name, text in files.items():
        path = folder / "orfs" / name.split("/")[0] / report.STAGE / name.split("/")[1]
        path.parent.mkdir(parents=True, exist_ok=True)
        if changes.get(name, text) is not None:
            path.write_text(changes.get(name, text))
    (folder / "activity").mkdir()
    for name, text in activity.items():
        if changes.get(name, text) is not None:
            (folder / "activity" / name).write_text(changes.get(name, text))
    return folder


def test_figures_of_a_clean_run(tmp_path):
    values, notes = report.figures(make_work(tmp_path))
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(0.393)
    assert values["hold_slack_ns"] == pytest.approx(0.1055)
    assert values["power_mw"] == pytest.approx(3.10)
    assert values["design_area_um2"] == 34650 and values["core_utilisation_pct"] == 44
    assert any("2000 clk_logic cycles in LOCKED" in note for note in notes)


@pytest.mark.parametrize("name, text", [
    ("logs/6_report.log", None),
    ("reports/5_route_drc.rpt", None),
    ("power.log", POWER.replace("Total ", "Sum ")),
    ("power.log", POWER.replace("unannotated     0", "unannotated    12")),
    ("replay.log", "replay: LOCKED from cycle 2250\nreplay: 4250 cycles, 3 mismatches\n"),
    ("reports/6_finish.rpt", FINISH.replace("Corner: fast", "Corner: slow")),
    ("reports/6_finish.rpt", FINISH.replace("worst slack max 0.39", "worst slack max 0.29")),
    ("reports/5_route_drc.rpt", "  violation type: Short\n"),
])
def test_a_missing_or_odd_report_fails(tmp_path, name, text):
    with pytest.raises(report.ReportError):
        report.figures(make_work(tmp_path, **{name: text}))


def test_an_antenna_diode_may_go_without_activity(tmp_path):
    values, notes = report.figures(make_work(tmp_path, **{"power.log": DIODE_POWER}))
    assert values["power_mw"] == pytest.approx(3.10)
    assert any("ANTENNA_1/A" in note and "sg13g2_antennanp" in note for note in notes)


@pytest.mark.parametrize("changes, message", [
    ({"power.log": DIODE_POWER.replace("ANTENNA_1/A", "band_search.done$_DFF_PN0_/D")},
     r"band_search\.done\$_DFF_PN0_/D"),
    ({"power.log": DIODE_POWER.replace("unannotated     1", "unannotated     2")}, "2 pins have no activity"),
    ({"power.log": DIODE_POWER, "results/6_final.def": None}, "6_final.def is missing"),
])
def test_an_unannotated_pin_off_a_diode_fails(tmp_path, changes, message):
    with pytest.raises(report.ReportError, match=message):
        report.figures(make_work(tmp_path, **changes))
