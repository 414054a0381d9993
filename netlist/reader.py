"""Strict SPICE reader for our schematics, with the device classes of the kit's KLayout LVS deck."""
import argparse
import re
import sys

import klayout.db as db

# Kit models, named as the kit's deck extracts them
ESD_DIODES = {"diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
              "idiodevdd_2kv", "idiodevdd_4kv", "idiodevss_2kv", "idiodevss_4kv"}
CLAMPS = {"nmoscl_2", "nmoscl_4"}
ANTENNAS = {"dantenna", "dpantenna"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
TAPS = {"ntap1", "ptap1"}
ELEMENTS = "DMRX"

# Parameters read per device kind: (allowed, required)
PARAMETERS = {
    "esd": ({"M"}, set()),
    "clamp": ({"M"}, set()),
    "antenna": ({"A", "P", "M"}, {"A", "P"}),
    "mos": ({"W", "L", "NG", "M"}, {"W", "L"}),
    "tap": ({"A", "P"}, {"A", "P"}),
}
WHOLE = {"M", "NG"}

NAME = re.compile(r"[A-Za-z_]\w*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")
KLAYOUT_ERROR = re.compile(r"(?P<reason>.*) in (?P<file>.*), line (?P<line>\d+) in Netlist\.read$", re.S)
STOCK = db.NetlistSpiceReaderDelegate()


class Refusal(Exception):
    """A file the reader will not take, with the line at fault."""

    def __init__(self, path, line, reason):
        super().__init__(f"{path}:{line}: {reason}" if line else f"{path}: {reason}")


def device_kind(letter, model, node_count):
    """The kind of device an element line makes; ValueError with the reason if it makes none."""
    model = model.lower()
    if letter == "D" and model in ESD_DIODES:
        kind, nodes = "esd", 3
    elif letter == "D" and model in CLAMPS:
        kind, nodes = "clamp", 2
    elif letter == "D" and model in ANTENNAS:
        kind, nodes = "antenna", 2
    elif letter == "D":
        raise ValueError(f"diode model {model} is not read (the kit's ESD and antenna diodes and nmoscl clamps are)")
    elif letter in ("M", "X") and model in MOS:
        kind, nodes = "mos", 4
    elif letter == "M":
        raise ValueError(f"MOS model {model} is not read ({', '.join(sorted(MOS))} are)")
    elif letter == "R" and model in TAPS:
        kind, nodes = "tap", 2
    elif letter == "R":
        raise ValueError(f"resistor model {model} is not read (ntap1 and ptap1 are)")
    else:
        raise ValueError(f"{letter} elements are not read (D, M, R and X are)")
    if node_count != nodes:
        raise ValueError(f"{model} takes {nodes} nodes, found {node_count}")
    return kind


def parameter_fault(kind, parameters):
    """The first parameter of a device that we refuse, as (NAME, reason), or None."""
    allowed, required = PARAMETERS[kind]
    for name, value in parameters.items():
        if name not in allowed:
            return name, f"parameter {name} is not read here ({', '.join(sorted(allowed))} are)"
        if not isinstance(value, float):
            return name, f"{name}={value} is not a number"
        if name in WHOLE and (value < 1 or value != int(value)):
            return name, f"{name}={value:g} must be a whole number of at least 1"
        if name not in WHOLE and value <= 0:
            return name, f"{name}={value:g} must be positive"
    missing = sorted(required - parameters.keys())
    if missing:
        return None, f"parameter {missing[0]} is missing"
    return None


# Inline comments: ngspice ends a line at any ';' or '//' and at a '$' after
# white space or a comma. KLayout ends it at a ';' that starts a token, but it
# keeps a glued ';' in a name (b;c is one net) and reads a '$' token as a node,
# model or parameter. So we cut a ';' after white space, which both read alike,
# and refuse every other form.

def cut_comment(path, number, text):
    """TEXT up to its ';' comment, and NUMBER if it had one."""
    at = text.find(";")
    body = text if at < 0 else text[:at]
    if "//" in body:
        token = next(token for token in body.split() if "//" in token)
        raise Refusal(path, number, f"{token}: inline comment '//' is not read")
    if at < 0:
        return text, None
    if at > 0 and not text[at - 1].isspace():
        token = next(token for token in text.split() if ";" in token)
        raise Refusal(path, number, f"{token}: inline comment ';' must follow white space")
    return body, number


def refuse_dollar_comment(path, token, line):
    if token.startswith("$") or ",$" in token:
        raise Refusal(path, line, f"{token}: inline comment '$' is not read "
                                  "(ngspice ends the line there, KLayout does not)")


def statements(path, lines):
    """Statements with `+` lines joined and ';' comments cut, each a list of (token, line number)."""
    result = []
    current = None
    comment = None
    for number, raw in enumerate(lines, 1):
        text = raw.strip()
        if text.startswith("$"):
            raise Refusal(path, number, "comment line starting with '$' is not read (start it with '*')")
        if text.startswith("+"):
            # KLayout hands a continuation after a comment or blank line to
            # some other statement, so we take it only right below its own.
            if current is None:
                raise Refusal(path, number, "continuation line with no statement line right above it")
            # KLayout joins the lines before it cuts at ';', so it would lose
            # the '+' line that ngspice keeps.
            if comment:
                raise Refusal(path, comment, "inline comment ';' on a line continued by a '+' line "
                                             "(KLayout drops the '+' line)")
            body, comment = cut_comment(path, number, text[1:])
            current += [(token, number) for token in body.split()]
            continue
        current = None
        if text and not text.startswith(("*", ";")):
            body, comment = cut_comment(path, number, text)
            current = [(token, number) for token in body.split()]
            result.append(current)
    return result


def check_element(path, statement):
    """Checks one element line; returns (model, node count, line) of a subcircuit call, else None."""
    name, name_line = statement[0]
    letter = name[0].upper()
    tokens = statement[1:]

    # Tokens, left to right
    bare = []
    parameters = {}
    for index, (token, line) in enumerate(tokens):
        following = tokens[index + 1][0] if index + 1 < len(tokens) else ""
        if token.startswith(("[", "$[")):
            raise Refusal(path, line, f"{token}: bracketed model names are not read")
        if token.startswith("$") and "=" in token:
            raise Refusal(path, line, f"{token}: parameters starting with '$' are not read")
        if token.startswith("$") and token != "$" and not parameters and "=" in following:
            raise Refusal(path, line, f"{token}: model names starting with '$' are not read")
        refuse_dollar_comment(path, token, line)
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise Refusal(path, line, f"{token}: stray '='")
            if not NAME.match(key) or not NUMBER.match(value):
                raise Refusal(path, line, f"{token}: garbled parameter (name=number expected)")
            if key.upper() in parameters:
                raise Refusal(path, line, f"{token}: parameter {key.upper()} given twice")
            parameters[key.upper()] = (STOCK.value_from_string(value), line)
        elif parameters:
            raise Refusal(path, line, f"{token}: node or model after the parameters")
        elif "'" in token or '"' in token:
            raise Refusal(path, line, f"{token}: quotes are not read")
        else:
            bare.append((token, line))

    # Element letter, nodes and model
    if letter not in ELEMENTS:
        raise Refusal(path, name_line, f"{name}: {letter} elements are not read (D, M, R and X are)")
    if len(bare) < 2:
        raise Refusal(path, name_line, f"{name}: too few nodes")
    model, model_line = bare[-1]
    if letter == "X" and model.lower() not in MOS:
        if parameters:
            raise Refusal(path, next(iter(parameters.values()))[1],
                          f"{name}: parameters on a subcircuit call are not read")
        return model, len(bare) - 1, model_line
    try:
        kind = device_kind(letter, model, len(bare) - 1)
    except ValueError as error:
        raise Refusal(path, model_line, f"{name}: {error}") from None

    # Parameters
    fault = parameter_fault(kind, {key: value for key, (value, _) in parameters.items()})
    if fault:
        key, reason = fault
        raise Refusal(path, parameters[key][1] if key else name_line, f"{name}: {reason}")
    return None


def scan(path):
    """Checks PATH line by line; returns the names of its subcircuits or raises Refusal."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Refusal(path, None, f"cannot read ({getattr(error, 'strerror', None) or error})") from None

    subcircuits = {}
    calls = []
    open_name = None
    for statement in statements(path, lines):
        word, line = statement[0]
        command = word.lower()
        if command == ".subckt":
            if open_name:
                raise Refusal(path, line, f"nested .subckt ({open_name} is open)")
            if len(statement) < 2:
                raise Refusal(path, line, ".subckt without a name")
            for token, token_line in statement[1:]:
                refuse_dollar_comment(path, token, token_line)
            if any("=" in token for token, _ in statement[1:]):
                raise Refusal(path, line, "parameters on .subckt are not read")
            open_name = statement[1][0]
            if open_name.lower() in subcircuits:
                raise Refusal(path, line, f"subcircuit {open_name} is defined twice")
            subcircuits[open_name.lower()] = (open_name, len(statement) - 2, line)
        elif command == ".ends":
            if not open_name:
                raise Refusal(path, line, ".ends with no open .subckt")
            for token, token_line in statement[1:]:
                refuse_dollar_comment(path, token, token_line)
            if len(statement) > 2 or (len(statement) == 2 and statement[1][0].lower() != open_name.lower()):
                raise Refusal(path, line, f".ends does not close {open_name}")
            open_name = None
        elif word.startswith("."):
            raise Refusal(path, line, f"{word} is not read (only .subckt and .ends are)")
        elif not open_name:
            raise Refusal(path, line, f"{word}: element outside a .subckt")
        else:
            call = check_element(path, statement)
            if call:
                calls.append(call)
    if open_name:
        raise Refusal(path, subcircuits[open_name.lower()][2], f".subckt {open_name} has no .ends")
    if not subcircuits:
        raise Refusal(path, None, "no .subckt")

    # Subcircuit calls
    for model, node_count, line in calls:
        if model.lower() not in subcircuits:
            raise Refusal(path, line, f"subcircuit {model} is not defined in this file")
        pin_count = subcircuits[model.lower()][1]
        if node_count != pin_count:
            raise Refusal(path, line, f"{model} has {pin_count} pins, the call gives {node_count}")
    return [name for name, _, _ in subcircuits.values()]


def parameter(name, description, default=0):
    return db.DeviceParameterDefinition(name, description, default, True)


def kit_class(kind, model):
    """A device class as the kit's custom_reader.lvs and custom_devices.lvs make it."""
    if kind == "esd":
        cls = db.DeviceClassBJT3Transistor()
        cls.clear_parameters()
        cls.add_parameter(parameter("m", "area", 1))
        cls.enable_parameter("m", True)
    elif kind == "clamp":
        cls = db.DeviceClassDiode()
        cls.clear_parameters()
        cls.add_parameter(parameter("m", "area", 1))
        cls.enable_parameter("m", True)
    elif kind == "antenna":
        cls = db.DeviceClassDiode()
        cls.add_parameter(parameter("m", "multiplier", 1))
        cls.enable_parameter("A", True)
        cls.enable_parameter("P", True)
        cls.enable_parameter("m", True)
    elif kind == "mos":
        cls = db.DeviceClassMOS4Transistor()
        cls.add_parameter(parameter("rfmode", "rf mode"))
    else:
        cls = db.DeviceClassResistor()
        cls.clear_terminals()
        cls.clear_parameters()
        cls.clear_equivalent_terminal_ids()
        # The kit gives taps a combiner of its own. The stock resistor one
        # would combine them on R, which a tap lacks, so we combine none.
        cls.supports_serial_combination = False
        cls.supports_parallel_combination = False
        for terminal in ("TIE", "WELL"):
            cls.add_terminal(db.DeviceTerminalDefinition(terminal))
        cls.add_parameter(parameter("A", "Area"))
        cls.add_parameter(parameter("P", "Perimeter"))
        cls.enable_parameter("A", True)
        cls.enable_parameter("P", True)
    cls.name = model
    return cls


def terminals(kind, model):
    """Terminal names in the order of the nets on the element line."""
    if kind == "esd":
        return ("B", "E", "C") if "diodevdd" in model else ("C", "E", "B")
    return {"clamp": ("C", "A"), "antenna": ("A", "C"), "mos": ("D", "G", "S", "B"), "tap": ("TIE", "WELL")}[kind]


class KitDelegate(db.NetlistSpiceReaderDelegate):
    """Makes the kit deck's devices from D, M, R and X lines; refuses other devices."""

    def wants_subcircuit(self, name):
        return name.lower() in MOS

    def parse_element(self, text, element):
        # The stock parser wants two nodes on D and a value on R, so we split
        # these lines ourselves: nodes first, the model last.
        if element not in ("D", "M", "R"):
            return super().parse_element(text, element)
        parts = self.parse_element_components(text)
        strings = list(parts.strings)
        data = db.ParseElementData()
        data.model_name = strings[-1] if strings else ""
        data.net_names = strings[:-1]
        data.parameters = dict(parts.parameters)
        data.value = 0.0
        return data

    def element(self, circuit, element, name, model, value, nets, parameters):
        model = model.lower()
        try:
            kind = device_kind(element, model, len(nets))
        except ValueError as error:
            self.error(str(error))
        fault = parameter_fault(kind, parameters)
        if fault:
            self.error(fault[1])

        netlist = circuit.netlist()
        cls = netlist.device_class_by_name(model)
        if cls is None:
            cls = kit_class(kind, model)
            netlist.add(cls)
        device = circuit.create_device(cls, name)
        for terminal, net in zip(terminals(kind, model), nets):
            device.connect_terminal(terminal, net)

        # Parameters scaled as the kit scales them
        multiplier = parameters.get("M", 1.0)
        if kind in ("esd", "clamp"):
            device.set_parameter("m", multiplier)
        elif kind == "antenna":
            device.set_parameter("A", parameters["A"] * 1e12)
            device.set_parameter("P", parameters["P"] * 1e6)
            device.set_parameter("m", multiplier)
        elif kind == "mos":
            device.set_parameter("W", parameters["W"] * multiplier * 1e6)
            device.set_parameter("L", parameters["L"] * 1e6)
            device.set_parameter("rfmode", 0)
        else:
            device.set_parameter("A", parameters["A"] * 1e12)
            device.set_parameter("P", parameters["P"] * 1e6)
        return True


def refusal_from_klayout(path, error):
    """A Refusal at the line KLayout names in its error, which is the last line of the statement."""
    match = KLAYOUT_ERROR.match(str(error))
    if match:
        return Refusal(path, int(match["line"]), match["reason"])
    return Refusal(path, None, str(error))


def load(path):
    """The netlist of PATH as KitDelegate reads it, without scan(); raises Refusal."""
    netlist = db.Netlist()
    try:
        netlist.read(path, db.NetlistSpiceReader(KitDelegate()))
    except RuntimeError as error:
        raise refusal_from_klayout(path, error) from None
    return netlist


def read(path):
    """The netlist of PATH, checked by scan() first; raises Refusal."""
    scan(path)
    return load(path)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Read SPICE schematics strictly, with the device classes of the kit's KLayout "
                    "LVS deck. Prints one line per file read; a refusal prints FILE:LINE: reason "
                    "on stderr and the exit code is 1.")
    parser.add_argument("files", nargs="+", metavar="FILE", help="SPICE file with .subckt definitions")
    args = parser.parse_args(argv)

    status = 0
    for path in args.files:
        try:
            names = scan(path)
            netlist = load(path)
        except Refusal as refusal:
            print(refusal, file=sys.stderr)
            status = 1
            continue
        devices = sum(len(list(circuit.each_device())) for circuit in netlist.each_circuit())
        print(f"{path}: {' '.join(names)}, {devices} device{'s' if devices != 1 else ''}")
    return status


if __name__ == "__main__":
    sys.exit(main())
