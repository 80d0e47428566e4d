import argparse
import json
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")
POWER_TOTAL = re.compile(r"^Total(?:\s+\S+){3}\s+(\S+)\s+100\.0%$")


class FlowError(Exception):
    pass


def timing_figures(paths):
    figures = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                if match.group(1) in figures:
                    raise FlowError(f"{path}: {match.group(1)} printed twice")
                figures[match.group(1)] = float(match.group(2))
    return figures


def worst(figures, quantity):
    names = [f"{quantity}_slow_ns", f"{quantity}_fast_ns"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"timing logs lack {', '.join(missing)}")
    return min(figures[name] for name in names)


def corner_power_mw(report, corner):
    lines = Path(report).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == f"Corner: {corner}"]
    for start in reversed(starts):
        for line in lines[start + 1:start + 16]:
            if line.startswith("Corner: "):
                break
            match = POWER_TOTAL.match(line.strip())
            if match:
                try:
                    return float(match.group(1)) * 1e3
                except ValueError:
                    raise FlowError(f"{report}: unreadable power total {line.strip()!r}")
    raise FlowError(f"{report}: no power total for the {corner} corner")


def metric(path, key):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"{path}: {error}")
    if key not in data or not isinstance(data[key], (int, float)):
        raise FlowError(f"{path}: no number under {key}")
    return data[key]


def figures(logs, reports, timing_logs):
    logs = Path(logs)
    reports = Path(reports)
    timing = timing_figures(timing_logs)
    route = logs / "5_2_route.json"
    final = logs / "6_report.json"
    return {
        "setup_slack_ns": worst(timing, "setup_slack"),
        "hold_slack_ns": worst(timing, "hold_slack"),
        "route_violations": metric(route, "detailedroute__route__drc_errors"),
        "antenna_nets": metric(route, "detailedroute__antenna__violating__nets"),
        "power_mw": corner_power_mw(reports / "6_finish.rpt", "typical"),
        "area_um2": metric(final, "finish__design__instance__area__stdcell"),
        "core_area_um2": metric(final, "finish__design__core__area"),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--logs", required=True)
    parser.add_argument("--reports", required=True)
    parser.add_argument("--timing", nargs="+", required=True)
    arguments = parser.parse_args()
    try:
        found = figures(arguments.logs, arguments.reports, arguments.timing)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
