"""Hand sums of the lane paths: each cell's Liberty delay at its load from the SPEF, set against OpenSTA."""
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))
import liberty_read  # noqa: E402
import spef  # noqa: E402

# Each cell's hand delay must lie within this share of OpenSTA's. It leaves
# out the effective capacitance that OpenSTA computes for a resistive load,
# which made up to 3.6 % on the lane paths of this block, while a swapped
# edge moved some cell of every lane path by 8.8 % or more. The whole path
# can't tell a swapped edge, since the rise and fall differences of its
# inverters and buffers cancel.
AGREE = 0.06

# A lane's distortion (rise less fall delay) by hand must lie within this of
# OpenSTA's, in s. The hand sum leaves out the wires, whose delay OpenSTA
# makes 0.8 to 0.9 ps longer on a rising lane than on a falling one, and it
# came 0.31 to 0.42 ps short on the block before the clamp, where a swapped
# edge turned the sign 2.2 ps away or more. With the clamp the tree is placed
# differently: the hand sum comes 0.35 to 0.68 ps short, and where the
# distortion is below 1 ps a swapped edge moves it by as little as 0.22 ps.
# Lane skew is not compared, because the wires make up a third to two thirds
# of OpenSTA's.
DISTORTION_AGREE = 0.6e-12


class HandError(ValueError):
    pass


# Liberty

def read_liberty(path):
    """Cells, pins and arcs of a Liberty file (char/liberty_read.py)."""
    try:
        return liberty_read.read_liberty(path)
    except liberty_read.LibertyReadError as error:
        raise HandError(str(error)) from None


# SPEF

def read_spef(path):
    """{net: (total capacitance pF, [(instance or None, pin, direction, cell or None)])} of a SPEF file."""
    try:
        with open(path) as f:
            nets, _ = spef.read(f.read(), path)
    except OSError as error:
        raise HandError(f"{path}: {error.strerror}") from None
    except spef.SpefError as error:
        raise HandError(str(error)) from None
    return {net: (data["total"] * 1e12, list(data["conn"])) for net, data in nets.items()}


# The sum

def stages(path_pins):
    """(instance, cell, input pin, output pin, output net) of each cell on a JSON path."""
    result = []
    for here, there in zip(path_pins, path_pins[1:]):
        if here.get("instance") and here["instance"] == there.get("instance"):
            result.append((here["instance"], here["cell"], here["pin"].rsplit("/", 1)[1],
                           there["pin"].rsplit("/", 1)[1], there.get("net")))
    if not result:
        raise HandError("the path holds no cell")
    return result


def load_of(net, spef, liberty, port_load):
    """Wire capacitance from the SPEF plus every input pin on the net, in pF."""
    if net not in spef:
        raise HandError(f"no SPEF net {net}")
    total, pins = spef[net]
    for instance, pin, direction, cell in pins:
        if instance is None:
            total += port_load if direction == "O" else 0.0
            continue
        if direction == "O":
            continue
        if cell is None:
            raise HandError(f"SPEF net {net} gives no cell (*D) for {instance}/{pin}")
        if cell not in liberty or pin not in liberty[cell]["pins"]:
            raise HandError(f"no Liberty capacitance for {instance}/{pin} ({cell})")
        total += liberty[cell]["pins"][pin]
    return total


def check_driver(net, instance, cell, pin, spef):
    """Refuses a SPEF net that does not hold this output pin, or gives its instance another cell."""
    found = [pin_cell for pin_instance, net_pin, _, pin_cell in spef[net][1]
             if (pin_instance, net_pin) == (instance, pin)]
    if not found:
        raise HandError(f"SPEF net {net} has no pin {instance}/{pin}")
    if found[0] != cell:
        raise HandError(f"{instance} is {cell} in the report but {found[0] or 'has no cell'} in the SPEF")


def hand_sum(check, liberty, spef, port_load, swap=False):
    """[(instance, cell, output pin, edge, load pF, delay s)] of the cells on one path of OpenSTA's
    JSON. The first input switches with the source clock edge (the opposite one with swap); the
    first slew is OpenSTA's at that input, each later one comes from the tables."""
    pins = check["source_path"]
    path_stages = stages(pins)
    first = next(pin for pin in pins if pin.get("instance") == path_stages[0][0])
    slew = first["slew"] * 1e9
    rising = (check.get("source_clock_edge", "rise") == "rise") != swap
    result = []
    for instance, cell, input_pin, output_pin, net in path_stages:
        arc = liberty.get(cell, {}).get("arcs", {}).get((input_pin, output_pin))
        if arc is None:
            raise HandError(f"no Liberty arc {cell} {input_pin} to {output_pin}")
        if arc["sense"] == "negative_unate":
            rising = not rising
        elif arc["sense"] != "positive_unate":
            raise HandError(f"{cell}: timing sense {arc['sense']}")
        load = load_of(net, spef, liberty, port_load)
        check_driver(net, instance, cell, output_pin, spef)
        edge = "rise" if rising else "fall"
        delay = liberty_read.lookup(arc[f"cell_{edge}"], slew, load)
        slew = liberty_read.lookup(arc[f"{edge}_transition"], slew, load)
        result.append((instance, cell, output_pin, edge, load, delay * 1e-9))
    return result


def sta_stages(check):
    """OpenSTA's delay of each cell on the path, from its input pin to its output pin, in s."""
    pins = check["source_path"]
    return [there["arrival"] - here["arrival"] for here, there in zip(pins, pins[1:])
            if here.get("instance") and here["instance"] == there.get("instance")]


def largest_difference(hand, sta):
    """The largest difference of a cell's hand delay from OpenSTA's, as a share of OpenSTA's."""
    if len(hand) != len(sta) or not sta:
        raise HandError(f"{len(hand)} hand delays for {len(sta)} cells")
    return max(abs(mine - theirs) / theirs for mine, theirs in zip(hand, sta))


# Lanes

def max_paths(checks):
    paths = [check for check in checks if check.get("path_type") == "max"]
    if not paths:
        raise HandError("no max path")
    return paths


def path_delay(check):
    """OpenSTA's delay of a path from its own launch edge: last arrival less the startpoint's, in s."""
    pins = check["source_path"]
    if not pins:
        raise HandError(f"an empty path to {check.get('endpoint')}")
    return pins[-1]["arrival"] - pins[0]["arrival"]


def slowest(checks):
    """The max path with the greatest delay from its launch edge, the first of equal ones."""
    # A path launched by the falling clock edge starts at the edge's time, so its absolute
    # arrival can't be compared with a rise path's. Delays go to whole fs first, to avoid a
    # tie of the report's four digits being decided by rounding in the subtraction.
    return max(max_paths(checks), key=lambda check: round(path_delay(check) * 1e15))


def lane_delays(checks, liberty, spef, port_load, swap=False):
    """{lane: {output edge: (hand delay s, OpenSTA delay s)}} over every max path of the lane report.
    The output edge is the hand sum's edge at the endpoint."""
    lanes = {}
    for check in max_paths(checks):
        hand = hand_sum(check, liberty, spef, port_load, swap)
        edge = hand[-1][3]
        lane = lanes.setdefault(check["endpoint"], {})
        if edge in lane:
            raise HandError(f"{check['endpoint']}: two max paths end on a {edge} edge")
        lane[edge] = (sum(stage[5] for stage in hand), path_delay(check))
    for name, lane in lanes.items():
        for edge in ("rise", "fall"):
            if edge not in lane:
                raise HandError(f"{name}: no max path ends on a {edge} edge")
    return lanes


def lane_figures(lanes, column):
    """Skew between lanes per output edge, and the least and greatest distortion (rise less fall
    delay of a lane), of the hand delays (column 0) or OpenSTA's (column 1), in s."""
    figures = {}
    for edge in ("rise", "fall"):
        delays = [lane[edge][column] for lane in lanes.values()]
        figures[f"{edge} skew"] = max(delays) - min(delays)
    distortion = [lane["rise"][column] - lane["fall"][column] for lane in lanes.values()]
    figures["least distortion"] = min(distortion)
    figures["greatest distortion"] = max(distortion)
    return figures


def distortion_difference(lanes):
    """The larger difference of the hand distortion from OpenSTA's, of the least and the greatest, in s."""
    hand, sta = lane_figures(lanes, 0), lane_figures(lanes, 1)
    return max(abs(hand[name] - sta[name]) for name in ("least distortion", "greatest distortion"))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Takes the Liberty delay of each cell on the slowest lane path of an OpenSTA JSON report, "
                    "at its load (SPEF wire plus pin capacitances), and prints it beside OpenSTA's delay of "
                    f"the same cell. Exits 1 when a cell differs by more than {AGREE:.0%}, 2 on unreadable input.")
    parser.add_argument("json", help="OpenSTA's report_checks -format json of the lane paths")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--spef", required=True)
    parser.add_argument("--port-load", type=float, required=True, help="load on each output port, pF")
    args = parser.parse_args(argv)
    try:
        with open(args.json) as f:
            check = slowest(json.load(f).get("checks", []))
        hand = hand_sum(check, read_liberty(args.liberty), read_spef(args.spef), args.port_load)
        sta = sta_stages(check)
        difference = largest_difference([stage[5] for stage in hand], sta)
    except (HandError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"hand sum: {error}", file=sys.stderr)
        return 2
    for (instance, cell, pin, edge, load, delay), theirs in zip(hand, sta):
        print(f"hand sum: {instance} ({cell}) {pin} {edge} at {load * 1e3:.2f} fF: {delay * 1e12:.1f} ps by hand, "
              f"{theirs * 1e12:.1f} ps by OpenSTA")
    print(f"hand sum: {check['startpoint']} to {check['endpoint']}: {sum(stage[5] for stage in hand) * 1e12:.1f} ps "
          f"by hand, {sum(sta) * 1e12:.1f} ps by OpenSTA, largest difference {difference:.1%}")
    return 0 if difference <= AGREE else 1


if __name__ == "__main__":
    sys.exit(main())
