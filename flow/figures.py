import json
import sys
from pathlib import Path

FLOW_PATH = Path("ihp-sg13g2") / "bx_ctrl" / "base"
CHECKS = ("setup", "hold", "recovery", "removal", "passthrough")
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read_corners(text):
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in CHECKS:
            raise ReportError(f"corner report line {number} not understood: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"corner report line {number} has no number: {line!r}") from None
        slacks.setdefault(fields[1], {})[fields[0]] = value
    for check in CHECKS:
        for corner in CORNERS:
            if corner not in slacks.get(check, {}):
                raise ReportError(f"corner report has no {check} slack at {corner}")
    return slacks


def read_metric(metrics, key):
    if key not in metrics:
        raise ReportError(f"flow metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
        raise ReportError(f"flow metric {key} is not a count: {value!r}")
    return value


def figures(slacks, route_metrics):
    def worst(*checks):
        return min(slacks[check][corner] for check in checks for corner in slacks[check])

    drc = read_metric(route_metrics, "detailedroute__route__drc_errors")
    antenna = read_metric(route_metrics, "detailedroute__antenna__violating__nets")
    return {
        "violations": drc + antenna,
        "setup_slack_ns": worst("setup", "recovery"),
        "hold_slack_ns": worst("hold", "removal"),
        "recovery_slack_ns": worst("recovery"),
        "removal_slack_ns": worst("removal"),
        "passthrough_slack_ns": worst("passthrough"),
    }


def read_work(work):
    corners = Path(work) / "reports" / FLOW_PATH / "6_corners.rpt"
    route = Path(work) / "logs" / FLOW_PATH / "5_2_route.json"
    try:
        slacks = read_corners(corners.read_text())
        route_metrics = json.loads(route.read_text())
    except OSError as error:
        raise ReportError(f"flow report missing: {error}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"flow metrics unreadable: {route}: {error}") from None
    return figures(slacks, route_metrics)


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = read_work(argv[1])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
