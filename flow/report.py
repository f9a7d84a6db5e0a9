"""Figures of a flow/run.sh run, read from the flow's own reports: python3 flow/report.py WORK_DIR."""
import json
import re
import sys
from pathlib import Path

STAGE = "ihp-sg13g2/pll_logic/base"
DIODE = "sg13g2_antennanp"


class ReportError(RuntimeError):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def last_match(pattern, text, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no line of {where} matches {pattern!r}")
    return found[-1]


def diode_pins(power, work):
    """Unannotated pins of power.log that belong to antenna diodes.

    The router's diodes are physical cells, so 6_final.v and the replay's VCD leave them out.
    A diode adds only its pin capacitance to a net whose driver is annotated, so its pin may go
    without activity. Any other unannotated pin is returned apart and fails the report.
    """
    listed = re.search(r"^Unannotated pins:\n((?:[ \t]+\S+\n?)*)", power, re.MULTILINE)
    pins = listed.group(1).split() if listed else []
    if not pins:
        return [], []
    components = read(work / "orfs" / "results" / STAGE / "6_final.def")
    masters = dict(re.findall(r"^\s*- (\S+) (\S+) ", components.split("\nCOMPONENTS ")[-1].split("END COMPONENTS")[0],
                              re.MULTILINE))
    diodes = [pin for pin in pins if masters.get(pin.rsplit("/", 1)[0]) == DIODE]
    return diodes, [pin for pin in pins if pin not in diodes]


def figures(work):
    logs = work / "orfs" / "logs" / STAGE
    reports = work / "orfs" / "reports" / STAGE
    values = {}
    notes = []

    # detailed route: the last iteration's count, and the DRC report it leaves
    route_log = read(logs / "5_2_route.log")
    violations = int(last_match(r"Number of violations = (\d+)\.", route_log, "5_2_route.log"))
    drc = read(reports / "5_route_drc.rpt")
    listed = len(re.findall(r"^\s*violation type:", drc, re.MULTILINE))
    if listed != violations:
        raise ReportError(f"5_route_drc.rpt lists {listed} violations, the route log {violations}")
    values["route_violations"] = violations

    # final timing, both corners in one session
    metrics = json.loads(read(logs / "6_report.json"))
    for name, key in [("setup_slack_ns", "finish__timing__setup__ws"), ("hold_slack_ns", "finish__timing__hold__ws")]:
        if key not in metrics:
            raise ReportError(f"6_report.json has no {key}")
        values[name] = float(metrics[key])
    finish = read(reports / "6_finish.rpt")
    worst = float(last_match(r"^worst slack max (-?[\d.]+)", finish, "6_finish.rpt"))
    if abs(worst - values["setup_slack_ns"]) > 0.006:
        raise ReportError(f"6_finish.rpt gives worst setup slack {worst}, 6_report.json {values['setup_slack_ns']}")
    hold_paths = finish.split("report_checks -path_delay min")[1].split("report_checks -path_delay max")[0]
    hold = min(float(slack) for slack in re.findall(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)",
                                                     hold_paths, re.MULTILINE) or ["nan"])
    if not abs(hold - values["hold_slack_ns"]) <= 0.006:
        raise ReportError(f"6_finish.rpt gives worst hold slack {hold}, 6_report.json {values['hold_slack_ns']}")
    corners = set(re.findall(r"^Corner: (\w+)", finish, re.MULTILINE))
    if corners != {"slow", "fast"}:
        raise ReportError(f"6_finish.rpt times the corners {sorted(corners)}, not slow and fast")

    area, utilisation = last_match(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.",
                                   read(logs / "6_report.log"), "6_report.log")
    values["design_area_um2"] = float(area)
    values["core_utilisation_pct"] = float(utilisation)

    # power at typical with the replayed activity
    replay = read(work / "activity" / "replay.log")
    cycles, mismatches = last_match(r"^replay: (\d+) cycles, (\d+) mismatches", replay, "replay.log")
    locked_from = int(last_match(r"^replay: LOCKED from cycle (\d+)", replay, "replay.log"))
    if int(mismatches):
        raise ReportError(f"the routed netlist left the RTL in {mismatches} cycles")
    power = read(work / "activity" / "power.log")
    annotated = int(last_match(r"^vcd\s+(\d+)", power, "power.log"))
    unannotated = int(last_match(r"^unannotated\s+(\d+)", power, "power.log"))
    total = last_match(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", power, "power.log")
    internal, switching, leakage, total_w = (float(value) for value in total)
    values["power_mw"] = total_w * 1e3
    values["power_internal_mw"] = internal * 1e3
    values["power_switching_mw"] = switching * 1e3
    locked_cycles = int(cycles) - locked_from
    notes.append(f"power_mw is the typical Liberty (1.2 V, 25 C) on the routed netlist with its extracted "
                 f"parasitics, under the activity of {locked_cycles} clk_logic cycles in LOCKED of case "
                 f"cold_start_trim of the logic bench, replayed on the routed netlist in Icarus "
                 f"({annotated} pins annotated, {unannotated} not); the model's tap100m runs at 100 MHz")
    diodes, others = diode_pins(power, work)
    if others or unannotated != len(diodes):
        listed = f", among them {' '.join(others[:10])}" if others else ""
        raise ReportError(f"{unannotated} pins have no activity from the replay, {len(diodes)} of them on antenna "
                          f"diodes{listed}")
    if diodes:
        notes.append(f"{len(diodes)} pins of antenna diodes ({DIODE}) are absent from the routed netlist and have "
                     f"no activity: {' '.join(diodes)}")
    notes.append("setup_slack_ns and hold_slack_ns are the worst of the slow and fast corners in the flow's "
                 "final report, with the 5 % derate of flow/constraint.sdc")
    return values, notes


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 flow/report.py WORK_DIR", file=sys.stderr)
        return 2
    try:
        values, notes = figures(Path(args[0]))
    except (ReportError, ValueError, IndexError) as error:
        print(f"flow report failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
