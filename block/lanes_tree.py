"""The routed clock lanes of rx_input as one SPICE subcircuit: cells from the database, wiring from the SPEF."""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spef  # noqa: E402

SOURCE = "CLK_RX"
RAILS = ("VBIAS", "VDD", "VSS")
SUBCKT = "rx_lanes"


class TreeError(ValueError):
    pass


def node(name):
    """A SPICE node name for a net, pin or port name."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def lane_index(name):
    match = re.fullmatch(r"CLK\[(\d+)\]", name)
    if not match:
        raise TreeError(f"output port {name} is no lane CLK[i]")
    return int(match.group(1))


# Cell ports

def subckt_ports(cells_dir, cell):
    """The port order of a cell's schematic."""
    path = os.path.join(cells_dir, f"{cell}.spice")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TreeError(f"{path}: {error.strerror}") from None
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
            ports = tokens[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise TreeError(f"{path}: no .subckt {cell}")


# SPEF

def read_spef(text, path="SPEF"):
    """block/spef.py's nets, each with its instance pins as (instance, pin) and its ports apart."""
    try:
        nets, name = spef.read(text, path)
    except spef.SpefError as error:
        raise TreeError(str(error)) from None
    for data in nets.values():
        data["pins"] = [(instance, pin) for instance, pin, _, _ in data["conn"] if instance is not None]
        data["ports"] = [pin for instance, pin, _, _ in data["conn"] if instance is None]
    return nets, name


# The tree in the database

def lanes_of(block):
    """(instances as (name, master, {pin: net}), nets) reached from CLK_RX through cell inputs."""
    term = block.findBTerm(SOURCE)
    if term is None or term.getNet() is None:
        raise TreeError(f"the block has no connected port {SOURCE}")
    nets = [term.getNet()]
    seen = {nets[0].getName()}
    instances = {}
    while nets:
        net = nets.pop()
        for iterm in net.getITerms():
            if not iterm.isInputSignal():
                continue
            inst = iterm.getInst()
            if inst.getName() in instances:
                continue
            pins = {}
            for other in inst.getITerms():
                if other.getSigType() in ("POWER", "GROUND"):
                    continue
                if other.getNet() is not None:
                    pins[other.getMTerm().getName()] = other.getNet().getName()
                if other.isOutputSignal() and other.getNet() is not None and other.getNet().getName() not in seen:
                    seen.add(other.getNet().getName())
                    nets.append(other.getNet())
            instances[inst.getName()] = (inst.getName(), inst.getMaster().getName(), pins)
    return sorted(instances.values()), seen


def lane_ports(block, nets):
    """Output ports on the tree's nets, in lane order."""
    ports = [term.getName() for term in block.getBTerms()
             if term.getNet() is not None and term.getNet().getName() in nets and term.getIoType() == "OUTPUT"]
    if not ports:
        raise TreeError(f"no output port is reached from {SOURCE}")
    ports.sort(key=lane_index)
    if [lane_index(port) for port in ports] != list(range(len(ports))):
        raise TreeError(f"lanes {', '.join(ports)} are not CLK[0] onwards without a gap")
    return ports


# SPICE text

def subcircuit(instances, nets, ports, spef, spef_name, cells_dir):
    """The subcircuit text: cells on their own pin nodes, joined by the SPEF's resistors and capacitors."""
    port_nodes = {SOURCE: node(SOURCE), **{port: node(port) for port in ports}}
    wires = {}
    for net in sorted(nets):
        if net not in spef:
            raise TreeError(f"no SPEF net {net}")
        wires[net] = spef[net]

    def spef_node(net, token):
        if token in port_nodes or spef_name(token) in port_nodes:
            return port_nodes.get(token) or port_nodes[spef_name(token)]
        owner, _, tail = token.rpartition(":")
        if not owner:
            raise TreeError(f"SPEF net {net}: node {token} is neither a port nor owner:name")
        return f"{node(spef_name(owner))}__{node(tail)}"

    owners = {}
    for net, wire in spef.items():
        owners.update({pin: net for pin in wire["pins"]})
        owners.update({port: net for port in wire["ports"]})

    def net_of(token):
        owner, _, tail = token.rpartition(":")
        if not owner:
            return owners.get(spef_name(token))
        if spef_name(owner) in spef:
            return spef_name(owner)
        return owners.get((spef_name(owner), tail))

    lines = [f".subckt {SUBCKT} {' '.join(port_nodes[p] for p in [SOURCE] + ports)} {' '.join(RAILS)}"]
    ground = node("VSS")

    # cells
    for name, master, pins in instances:
        order = subckt_ports(cells_dir, master)
        connections = []
        for pin in order:
            if pin in RAILS:
                connections.append(pin)
            elif pin in pins:
                connections.append(f"{node(name)}__{node(pin)}")
            else:
                connections.append(f"{node(name)}__{node(pin)}_open")
        lines.append(f"X{node(name)} {' '.join(connections)} {master}")

    # wiring, each net joined from its pins and ports
    couplings = {}
    for net, wire in wires.items():
        groups = {}

        def root(item):
            while groups.setdefault(item, item) != item:
                item = groups[item]
            return item

        lines.append(f"* {net}")
        for index, (first, second, ohm) in enumerate(wire["res"]):
            a, b = spef_node(net, first), spef_node(net, second)
            groups[root(a)] = root(b)
            lines.append(f"R{node(net)}_{index} {a} {b} {ohm:.6g}")
        for index, (token, farad) in enumerate(wire["ground"]):
            lines.append(f"C{node(net)}_{index} {spef_node(net, token)} {ground} {farad:.6g}")
        for first, second, farad in wire["coupling"]:
            inside = [token for token in (first, second) if net_of(token) == net]
            if len(inside) != 1:
                raise TreeError(f"SPEF net {net}: coupling {first} {second} has not one node on the net")
            outside = second if inside[0] == first else first
            if net_of(outside) in wires:
                key = tuple(sorted((spef_node(net, inside[0]), spef_node(net_of(outside), outside))))
                couplings[key] = farad
            else:
                lines.append(f"C{node(net)}_x{len(lines)} {spef_node(net, inside[0])} {ground} {farad:.6g}")
        ends = [f"{node(instance)}__{node(pin)}" for instance, pin in wire["pins"]]
        ends += [port_nodes[port] for port in wire["ports"] if port in port_nodes]
        if len({root(end) for end in ends}) > 1:
            raise TreeError(f"SPEF net {net}: its resistors leave {', '.join(ends)} in more than one piece")
        drawn = {(name, pin) for name, _, pins in instances for pin, pin_net in pins.items() if pin_net == net}
        if drawn - set(wire["pins"]):
            missing = sorted(drawn - set(wire["pins"]))[0]
            raise TreeError(f"SPEF net {net} lacks the pin {missing[0]}:{missing[1]}")
    for index, ((first, second), farad) in enumerate(sorted(couplings.items())):
        lines.append(f"CX{index} {first} {second} {farad:.6g}")
    lines.append(f".ends {SUBCKT}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Writes the clock lanes of a routed block, every cell reached from {SOURCE} through its "
                    f"inputs, as the SPICE subcircuit {SUBCKT} ({SOURCE}, CLK[0] onwards, {' '.join(RAILS)}), "
                    f"each net as the SPEF's resistors and capacitors. Coupling to nets outside the lanes "
                    f"goes to VSS. Run under openroad -python. Exits 2 on an input it cannot read.")
    parser.add_argument("odb", help="the routed block's .odb")
    parser.add_argument("spef", help="its parasitics")
    parser.add_argument("out", help="the SPICE file to write")
    parser.add_argument("--cells", default="cells", help="folder of the cell schematics (port order)")
    args = parser.parse_args(argv)
    try:
        import odb_shapes

        _, block = odb_shapes.open_block(args.odb)
        try:
            with open(args.spef) as handle:
                spef, spef_name = read_spef(handle.read(), args.spef)
        except OSError as error:
            raise TreeError(f"{args.spef}: {error.strerror}") from None
        instances, nets = lanes_of(block)
        ports = lane_ports(block, nets)
        lines = subcircuit(instances, nets, ports, spef, spef_name, args.cells)
    except (TreeError, ValueError, RuntimeError) as error:
        print(f"lanes tree: {error}", file=sys.stderr)
        return 2
    head = [f"* {SUBCKT}: the clock lanes of {block.getName()}, {len(instances)} cells and {len(ports)} lanes,",
            f"* written by block/lanes_tree.py from the routed database and its SPEF"]
    with open(args.out, "w") as handle:
        handle.write("\n".join(head + lines) + "\n")
    print(f"lanes tree: {len(instances)} cells, {len(nets)} nets, {len(ports)} lanes into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
