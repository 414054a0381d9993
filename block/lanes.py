"""Latency, skew and duty-cycle distortion of rx_input's clock lanes from OpenSTA, against signoff/bulkrow.toml."""
import argparse
import json
import os
import re
import sys
import tomllib

CONFIG = os.path.join("signoff", "bulkrow.toml")
BENCH = "lanes"
# Figures that OpenSTA gives; the lanes' swing on the running clock needs a simulation
FIGURES = ("latency_ps", "skew_rise_ps", "skew_fall_ps", "dcd_max_ps", "dcd_min_ps")


class LaneError(ValueError):
    pass


def read_limits(path=CONFIG):
    """{figure: (least, greatest)} of the [[spec]] rows on the lanes bench's STA figures; None where unbounded."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise LaneError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise LaneError(f"{path}: {error}") from None
    limits = {}
    for row in config.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench == BENCH and figure in FIGURES:
            if figure in limits:
                raise LaneError(f"{path}: two rows bound {BENCH}.{figure}")
            limits[figure] = (row.get("min"), row.get("max"))
    missing = [figure for figure in FIGURES if figure not in limits]
    if missing:
        raise LaneError(f"{path}: no [[spec]] row bounds {BENCH}.{missing[0]}")
    return limits


def read_checks(path):
    """The checks of an OpenSTA report_checks -format json file."""
    try:
        with open(path) as handle:
            checks = json.load(handle).get("checks")
    except OSError as error:
        raise LaneError(f"{path}: {error.strerror}") from None
    except (json.JSONDecodeError, AttributeError) as error:
        raise LaneError(f"{path}: not an OpenSTA JSON report ({error})") from None
    if not checks:
        raise LaneError(f"{path}: no path")
    return checks


def lane_delays(checks, what):
    """{lane: (delay ps from the path's own launch edge, slack ps)} of one output edge's max paths."""
    lanes = {}
    for check in checks:
        if check.get("path_type") != "max":
            continue
        try:
            lane = check["endpoint"]
            pins = check["source_path"]
            delay = (pins[-1]["arrival"] - pins[0]["arrival"]) * 1e12
            slack = check["slack"] * 1e12
        except (KeyError, IndexError, TypeError) as error:
            raise LaneError(f"{what}: a path without {error}") from None
        if lane in lanes:
            raise LaneError(f"{what}: two paths end at {lane}")
        lanes[lane] = (delay, slack)
    if not lanes:
        raise LaneError(f"{what}: no max path")
    return lanes


def lane_order(names, what):
    """Lane names CLK[0] onwards, without a gap."""
    indices = []
    for name in names:
        match = re.fullmatch(r"CLK\[(\d+)\]", name)
        if not match:
            raise LaneError(f"{what}: endpoint {name} is no lane CLK[i]")
        indices.append(int(match.group(1)))
    if sorted(indices) != list(range(len(indices))):
        raise LaneError(f"{what}: lanes {sorted(indices)} are not 0 onwards without a gap")
    return sorted(names, key=lambda name: int(name[4:-1]))


def figures(rise, fall, lanes=None):
    """The five figures, in ps, and the least slack against the SDC's latency bound."""
    if set(rise) != set(fall):
        raise LaneError(f"rising and falling paths end at other lanes ({sorted(set(rise) ^ set(fall))})")
    names = lane_order(rise, "lanes")
    if lanes is not None and len(names) != lanes:
        raise LaneError(f"{len(names)} lanes reported, {lanes} expected")
    if len(names) < 2:
        raise LaneError("one lane has no skew")
    distortion = [rise[name][0] - fall[name][0] for name in names]
    return {
        "latency_ps": max(max(rise[name][0], fall[name][0]) for name in names),
        "skew_rise_ps": max(rise[name][0] for name in names) - min(rise[name][0] for name in names),
        "skew_fall_ps": max(fall[name][0] for name in names) - min(fall[name][0] for name in names),
        "dcd_max_ps": max(distortion),
        "dcd_min_ps": min(distortion),
        "latency_slack_ps": min(min(rise[name][1], fall[name][1]) for name in names),
    }


def judge(values, limits):
    """A line for every figure past its limit."""
    failures = []
    for figure in FIGURES:
        least, greatest = limits[figure]
        if least is not None and values[figure] < least:
            failures.append(f"{figure} {values[figure]:.2f} below {least}")
        if greatest is not None and values[figure] > greatest:
            failures.append(f"{figure} {values[figure]:.2f} above {greatest}")
    if values["latency_slack_ps"] < 0:
        failures.append(f"latency_slack_ps {values['latency_slack_ps']:.2f} against the SDC's bound")
    return failures


def corner_figures(build, corner, lanes=None):
    """Figures of one corner from its lanes_rise and lanes_fall reports."""
    edges = {}
    for edge in ("rise", "fall"):
        path = os.path.join(build, f"lanes_{edge}_{corner}.json")
        edges[edge] = lane_delays(read_checks(path), path)
    return figures(edges["rise"], edges["fall"], lanes)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Reads OpenSTA's lane reports of one corner (lanes_rise_CORNER.json and "
                    "lanes_fall_CORNER.json, max paths from CLK_RX to CLK[i] per output edge) and prints "
                    "the lane latency, the skew per edge (greatest less least lane delay) and the least and "
                    "greatest distortion (rise less fall delay of one lane), each delay taken from the "
                    "path's own launch edge. Exits 1 when a figure is past its [[spec]] row in "
                    "signoff/bulkrow.toml or the SDC's latency bound has negative slack, 2 on unreadable input.")
    parser.add_argument("corner", nargs="+", help="corner names, as in build/block/lanes_rise_CORNER.json")
    parser.add_argument("--build", default=os.path.join("build", "block"), help="folder of the reports")
    parser.add_argument("--config", default=CONFIG, help="where the limits stand")
    parser.add_argument("--lanes", type=int, default=8, help="lanes the block has")
    args = parser.parse_args(argv)
    failed = False
    try:
        limits = read_limits(args.config)
        results = [(corner, corner_figures(args.build, corner, args.lanes)) for corner in args.corner]
    except LaneError as error:
        print(f"lanes: {error}", file=sys.stderr)
        return 2
    for corner, values in results:
        for name, value in values.items():
            print(f"lanes: {corner} {name} = {value:.2f}")
        for failure in judge(values, limits):
            print(f"lanes: {corner} FAIL {failure}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
