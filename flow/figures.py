import json
import math
import sys
from pathlib import Path

DESIGN_FOLDER = Path("sky130hd", "scanner", "base")


class ReportError(Exception):
    pass


def read_metrics(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} can't be read: {error}") from error


def number(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{source} has no number under {key}")
    return value


def count(metrics, key, source):
    value = number(metrics, key, source)
    # The flow writes -1 for a check that it skipped.
    if value < 0 or value != int(value):
        raise ReportError(f"{source} gives {key} = {value}, not a count")
    return int(value)


def main():
    logs = Path(sys.argv[1]) / "logs" / DESIGN_FOLDER
    final = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")

    # TIMING
    # The final stage times both Liberty corners in one OpenROAD run with the SDC's derates, and its worst slack is
    # the worst over both.
    setup = number(final, "finish__timing__setup__ws", "6_report.json")
    hold = number(final, "finish__timing__hold__ws", "6_report.json")

    # VIOLATIONS
    found = {
        "routing DRC": count(route, "detailedroute__route__drc_errors", "5_2_route.json"),
        "antenna nets": count(route, "detailedroute__antenna__violating__nets", "5_2_route.json"),
        "max slew": count(final, "finish__timing__drv__max_slew", "6_report.json"),
        "max capacitance": count(final, "finish__timing__drv__max_cap", "6_report.json"),
        "max fanout": count(final, "finish__timing__drv__max_fanout", "6_report.json"),
    }
    if count(final, "finish__flow__errors__count", "6_report.json"):
        raise ReportError("the final stage logged errors")

    print("flow: " + ", ".join(f"{name} {value}" for name, value in found.items()))
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {sum(found.values())}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
