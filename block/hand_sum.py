"""Hand sum of one timing path: each cell's Liberty delay at its load from the SPEF, set against OpenSTA."""
import argparse
import bisect
import json
import re
import sys

# Each cell's hand delay must lie within this share of OpenSTA's. It leaves
# out the effective capacitance that OpenSTA computes for a resistive load,
# which made up to 3.6 % on this block, while a swapped edge moved some
# cell of every lane's slowest path by 8.8 % or more. The whole path can't
# tell a swapped edge, since the rise and fall differences of its inverters
# and buffers cancel.
AGREE = 0.06


class HandError(ValueError):
    pass


# Liberty

def liberty_groups(text, path="Liberty"):
    """The nested groups of a Liberty text, each as (kind, argument, attributes, children)."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    tokens = re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)
    stack = [("", "", {}, [])]
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "}":
            if len(stack) == 1:
                raise HandError(f"{path}: unbalanced '}}'")
            group = stack.pop()
            stack[-1][3].append(group)
            index += 1
            continue
        if index + 1 < len(tokens) and tokens[index + 1] == ":":
            end = tokens.index(";", index) if ";" in tokens[index:] else -1
            if end < 0:
                raise HandError(f"{path}: attribute {token} has no ';'")
            stack[-1][2][token] = " ".join(tokens[index + 2:end]).strip('"')
            index = end + 1
            continue
        if index + 1 < len(tokens) and tokens[index + 1] == "(":
            close = tokens.index(")", index)
            arguments = [t.strip('"') for t in tokens[index + 2:close] if t != ","]
            if close + 1 < len(tokens) and tokens[close + 1] == "{":
                stack.append((token, " ".join(arguments), {}, []))
                index = close + 2
            else:
                stack[-1][2].setdefault(token, []).append(arguments)
                index = close + 2 if close + 1 < len(tokens) and tokens[close + 1] == ";" else close + 1
            continue
        raise HandError(f"{path}: unexpected {token!r}")
    if len(stack) != 1:
        raise HandError(f"{path}: {len(stack) - 1} groups left open")
    return stack[0][3]


def numbers(text, what):
    try:
        return [float(value) for value in text.replace(",", " ").split()]
    except ValueError:
        raise HandError(f"{what}: {text!r} is not a list of numbers") from None


def read_liberty(path):
    """{cell: {"pins": {pin: capacitance pF}, "arcs": {(from, to): {"sense": s, table: (i1, i2, rows)}}}}."""
    try:
        with open(path) as f:
            groups = liberty_groups(f.read(), path)
    except OSError as error:
        raise HandError(f"{path}: {error.strerror}") from None
    libraries = [group for group in groups if group[0] == "library"]
    if len(libraries) != 1:
        raise HandError(f"{path}: {len(libraries)} library groups")
    cells = {}
    for kind, name, _, children in libraries[0][3]:
        if kind != "cell":
            continue
        cell = cells[name] = {"pins": {}, "arcs": {}}
        for pin_kind, pin, attributes, pin_children in children:
            if pin_kind != "pin":
                continue
            if "capacitance" in attributes:
                cell["pins"][pin] = numbers(attributes["capacitance"], f"{path}: {name}/{pin}")[0]
            for timing_kind, _, timing, tables in pin_children:
                if timing_kind != "timing":
                    continue
                if "related_pin" not in timing or "timing_sense" not in timing:
                    raise HandError(f"{path}: {name}/{pin} has a timing group without related_pin or timing_sense")
                arc = cell["arcs"][timing["related_pin"], pin] = {"sense": timing["timing_sense"]}
                for table, _, entries, _ in tables:
                    values = entries.get("values")
                    index_1, index_2 = entries.get("index_1"), entries.get("index_2")
                    if not values or not index_1 or not index_2:
                        raise HandError(f"{path}: {name}/{pin} {table} lacks an index or its values")
                    what = f"{path}: {name}/{pin} {table}"
                    rows = [numbers(row, what) for row in values[0]]
                    first = numbers(" ".join(index_1[0]), what)
                    second = numbers(" ".join(index_2[0]), what)
                    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
                        raise HandError(f"{path}: {name}/{pin} {table} is {len(rows)} rows for {len(first)} x {len(second)}")
                    arc[table] = (first, second, rows)
    return cells


def between(index, value):
    """(i, fraction) for linear interpolation, extrapolating past either end."""
    i = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    return i, (value - index[i]) / (index[i + 1] - index[i])


def lookup(table, slew, load):
    """A table's value at an input slew and a load (ns, pF), bilinear."""
    first, second, rows = table
    i, a = between(first, slew)
    j, b = between(second, load)
    low = rows[i][j] + (rows[i][j + 1] - rows[i][j]) * b
    high = rows[i + 1][j] + (rows[i + 1][j + 1] - rows[i + 1][j]) * b
    return low + (high - low) * a


# SPEF

def read_spef(path):
    """{net: (total capacitance pF, [(instance or None, pin, direction)])} of a SPEF file."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as error:
        raise HandError(f"{path}: {error.strerror}") from None
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit or unit.group(2).upper() not in ("FF", "PF"):
        raise HandError(f"{path}: no *C_UNIT in fF or pF")
    scale = float(unit.group(1)) * (1e-3 if unit.group(2).upper() == "FF" else 1.0)
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text.split("*PORTS")[0], re.M))
    nets = {}
    for block in re.findall(r"^\*D_NET .*?^\*END", text, re.M | re.S):
        head = re.match(r"\*D_NET\s+(\S+)\s+(\S+)", block)
        conn = re.search(r"^\*CONN\n(.*?)^\*(?:CAP|RES|END)", block, re.M | re.S)
        if not head or not conn:
            raise HandError(f"{path}: a *D_NET without its total or *CONN section")
        net = names.get(head.group(1), head.group(1))
        try:
            total = float(head.group(2)) * scale
        except ValueError:
            raise HandError(f"{path}: {net}: total {head.group(2)!r}") from None
        pins = []
        for kind, pin, direction in re.findall(r"^\*([IP])\s+(\S+)\s+([IOB])", conn.group(1), re.M):
            if kind == "P":
                pins.append((None, names.get(pin, pin), direction))
            else:
                instance, _, terminal = pin.rpartition(":")
                pins.append((names.get(instance, instance), terminal, direction))
        nets[net] = (total, pins)
    return nets


# The sum

def cells_of(verilog_path):
    """{instance: cell} of a structural Verilog netlist."""
    with open(verilog_path) as f:
        return dict((instance, cell) for cell, instance in re.findall(r"^\s*(bu_\w+)\s+(\w+)\s*\(", f.read(), re.M))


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


def load_of(net, spef, liberty, cells, port_load):
    """Wire capacitance from the SPEF plus every input pin on the net, in pF."""
    if net not in spef:
        raise HandError(f"no SPEF net {net}")
    total, pins = spef[net]
    for instance, pin, direction in pins:
        if direction == "O" and instance is not None:
            continue
        if instance is None:
            total += port_load if direction == "O" else 0.0
            continue
        cell = cells.get(instance)
        if cell not in liberty or pin not in liberty[cell]["pins"]:
            raise HandError(f"no Liberty capacitance for {instance}/{pin}")
        total += liberty[cell]["pins"][pin]
    return total


def hand_sum(check, liberty, spef, cells, port_load, swap=False):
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
        load = load_of(net, spef, liberty, cells, port_load)
        edge = "rise" if rising else "fall"
        delay = lookup(arc[f"cell_{edge}"], slew, load)
        slew = lookup(arc[f"{edge}_transition"], slew, load)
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


def slowest(checks):
    """The max path with the latest arrival."""
    paths = [check for check in checks if check.get("path_type") == "max"]
    if not paths:
        raise HandError("no max path")
    return max(paths, key=lambda check: check["source_path"][-1]["arrival"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Takes the Liberty delay of each cell on the slowest lane path of an OpenSTA JSON report, "
                    "at its load (SPEF wire plus pin capacitances), and prints it beside OpenSTA's delay of "
                    f"the same cell. Exits 1 when a cell differs by more than {AGREE:.0%}, 2 on unreadable input.")
    parser.add_argument("json", help="OpenSTA's report_checks -format json of the lane paths")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--spef", required=True)
    parser.add_argument("--verilog", default="block/rx_input.v")
    parser.add_argument("--port-load", type=float, required=True, help="load on each output port, pF")
    args = parser.parse_args(argv)
    try:
        with open(args.json) as f:
            check = slowest(json.load(f).get("checks", []))
        hand = hand_sum(check, read_liberty(args.liberty), read_spef(args.spef), cells_of(args.verilog),
                        args.port_load)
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
