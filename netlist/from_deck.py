"""Rewrite the kit's ESD devices from the LVS deck's terminal order into calls of the ngspice models."""
import argparse
import os
import re
import sys
import tempfile
from collections import namedtuple

# Ports of the ngspice subcircuits
MODEL_PORTS = {
    "diodevdd_2kv": ("VDD", "PAD", "VSS"),
    "diodevdd_4kv": ("VDD", "PAD", "VSS"),
    "diodevss_2kv": ("VDD", "PAD", "VSS"),
    "diodevss_4kv": ("VDD", "PAD", "VSS"),
    "nmoscl_2": ("VDD", "VSS"),
    "nmoscl_4": ("VDD", "VSS"),
}

# The deck writes terminals in its device class's order (C B E for the diodes,
# A C for the clamps), which custom_reader.lvs ties to these nets.
DECK_PORTS = {
    "diodevdd_2kv": ("VSS", "VDD", "PAD"),
    "diodevdd_4kv": ("VSS", "VDD", "PAD"),
    "diodevss_2kv": ("VDD", "VSS", "PAD"),
    "diodevss_4kv": ("VDD", "VSS", "PAD"),
    "nmoscl_2": ("VSS", "VDD"),
    "nmoscl_4": ("VSS", "VDD"),
}

# Our schematics write D lines in the model's order, and rewriting one of
# those would connect the wrong nets without any error. We therefore take D
# lines only from a file whose first line is the deck's header.
DECK_HEADER = "* Extracted by KLayout with SG13G2 LVS runset"

# Element and node names; the deck writes unnamed nets as \$4, which ngspice reads
WORD = re.compile(r"[A-Za-z0-9_$\\.:#/<>\[\]-]+$")
WHOLE = re.compile(r"\+?\d+(\.0*)?$")
VALUE = re.compile(r"(?i)([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$")
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# A refused line, or a refused file when line is None
Refusal = namedtuple("Refusal", "line reason")


def statements(lines, faults):
    """Group physical lines into (first line number, [lines]); comments and blank lines stand alone."""
    groups = []
    open_statement = False
    for number, text in enumerate(lines, 1):
        stripped = text.strip()
        if stripped.startswith("+"):
            if open_statement:
                groups[-1][1].append(text)
            else:
                faults.append(Refusal(number, "continuation line with no statement right above it"))
            continue
        groups.append((number, [text]))
        open_statement = bool(stripped) and not stripped.startswith("*")
    return groups


def joined(texts):
    words = texts[0].split()
    for text in texts[1:]:
        words += text.strip()[1:].split()
    return words


def split_device(words):
    """Name, nodes, model and parameters of an element line."""
    count = len(words)
    while count > 1 and "=" in words[count - 1]:
        count -= 1
    positional, parameters = words[:count], words[count:]
    for word in positional:
        if "=" in word:
            raise ValueError(f"garbled line: {word!r} stands before the model")
    for word in parameters:
        key, _, setting = word.partition("=")
        if not key or not setting:
            raise ValueError(f"garbled parameter {word!r}")
    if len(positional) < 3:
        raise ValueError("garbled line: too few fields for an element")
    name, nodes, model = positional[0], positional[1:-1], positional[-1]
    check_nodes(nodes)
    return name, nodes, model, parameters


def check_nodes(nodes):
    for node in nodes:
        if not WORD.match(node):
            raise ValueError(f"garbled node name {node!r}")


def multiplier(parameters, model):
    """The m=N word of an ESD device; we require it, because both the deck and kpex always write it."""
    if not parameters:
        raise ValueError(f"{model} has no m parameter")
    if len(parameters) > 1 or parameters[0].partition("=")[0].lower() != "m":
        raise ValueError(f"{model} takes only the m parameter, found {' '.join(parameters)}")
    count = parameters[0].partition("=")[2]
    if not WHOLE.match(count) or float(count) < 1:
        raise ValueError(f"{parameters[0]} is not a whole number of at least 1")
    return parameters[0]


def esd_model(model, nodes, table):
    key = model.lower()
    if key not in table:
        raise ValueError(f"unknown model {model} (taken: {', '.join(MODEL_PORTS)})")
    if len(nodes) != len(table[key]):
        raise ValueError(f"{model} takes {len(table[key])} nodes, found {len(nodes)}")
    return key


def check_value(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"value {text!r} is not a number")
    number = float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]
    if number <= 0:
        raise ValueError(f"value {text} must be positive")
    return number


def translate(words, deck):
    """The line to write for one element statement, or None to keep it as written."""
    letter = words[0][0].upper()
    if len(words[0]) < 2 or not WORD.match(words[0]):
        raise ValueError(f"garbled element name {words[0]!r}")
    if letter in "CR":
        if len(words) != 4:
            raise ValueError(f"{letter} lines take two nodes and a value, found {len(words) - 1} fields")
        check_nodes(words[1:3])
        check_value(words[3])
        return None

    if letter not in "DX":
        raise ValueError(f"{letter} elements are not taken (D, X, C and R are)")
    name, nodes, model, parameters = split_device(words)
    if letter == "X":
        esd_model(model, nodes, MODEL_PORTS)
        multiplier(parameters, model)
        return None

    key = esd_model(model, nodes, DECK_PORTS)
    count = multiplier(parameters, model)
    if not deck:
        raise ValueError(f"D line of {model}, but the file does not open with the deck's header {DECK_HEADER!r}")
    nets = dict(zip(DECK_PORTS[key], nodes))
    ordered = [nets[port] for port in MODEL_PORTS[key]]
    return " ".join(["X" + name, *ordered, model, count])


def convert(text):
    """The translated netlist and the refusals, the first of each statement; no text when refused."""
    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        return None, [Refusal(None, "empty netlist")]
    deck = lines[0].startswith(DECK_HEADER)
    faults = []
    out = []
    subckt = None
    subckts = 0
    for number, texts in statements(lines, faults):
        words = joined(texts)
        if not words or words[0].startswith("*"):
            out += texts
            continue
        head = words[0].upper()
        try:
            if head == ".SUBCKT":
                if subckt is not None:
                    raise ValueError(f".SUBCKT inside .SUBCKT {subckt}")
                subckt = words[1] if len(words) > 1 else ""
                subckts += 1
                if not subckt:
                    raise ValueError(".SUBCKT without a name")
                check_nodes(words[1:])
                out += texts
            elif head == ".ENDS":
                if subckt is None:
                    raise ValueError(".ENDS without .SUBCKT")
                opened, subckt = subckt, None
                if len(words) > 2 or (len(words) == 2 and words[1].lower() != opened.lower()):
                    raise ValueError(f".ENDS {' '.join(words[1:])} does not close .SUBCKT {opened}")
                out += texts
            elif head.startswith("."):
                raise ValueError(f"{words[0]} lines are not taken (.SUBCKT and .ENDS are)")
            elif subckt is None:
                raise ValueError("element outside .SUBCKT")
            else:
                line = translate(words, deck)
                out += texts if line is None else [line]
        except ValueError as error:
            faults.append(Refusal(number, str(error)))
    if subckt is not None:
        faults.append(Refusal(len(lines), f".SUBCKT {subckt} has no .ENDS"))
    if subckts == 0 and not faults:
        faults.append(Refusal(None, "no .SUBCKT"))
    if faults:
        return None, sorted(faults, key=lambda refusal: refusal.line or 0)
    return "\n".join(out) + "\n", []


def message(path, refusal):
    return f"{path}:{refusal.line}: {refusal.reason}" if refusal.line else f"{path}: {refusal.reason}"


def run(source, target):
    """Translate SOURCE into TARGET; returns the refusal messages (none when TARGET was written)."""
    try:
        with open(source, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        return [f"{source}: cannot read ({error})"]
    result, faults = convert(text)
    if faults:
        return [message(source, refusal) for refusal in faults]

    # Written beside TARGET and renamed, so a refused or broken run leaves no half file.
    folder = os.path.dirname(os.path.abspath(target))
    try:
        handle, temporary = tempfile.mkstemp(prefix=".from_deck.", dir=folder)
    except OSError as error:
        return [f"{target}: cannot write ({error})"]
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(result)
        os.chmod(temporary, 0o644)
        os.replace(temporary, target)
    except BaseException:
        os.unlink(temporary)
        raise
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Rewrite the D lines of the kit's ESD devices (diodevdd_*, diodevss_*, nmoscl_*) "
                    "in a netlist written by the kit's KLayout LVS deck into X calls in the ngspice "
                    "models' terminal order. D lines are taken only from a file that opens with the "
                    "deck's header, and every device needs m=N. Comments, .SUBCKT and .ENDS, X calls "
                    "of these models in their own order (kpex output) and C and R lines with two "
                    "nodes and a value pass unchanged, so a second run changes nothing. Any other "
                    "line is refused as FILE:LINE: reason on stderr, and OUT is then not written "
                    "(exit 1).")
    parser.add_argument("source", metavar="IN", help="netlist from the deck or from kpex")
    parser.add_argument("target", metavar="OUT", help="netlist for ngspice")
    args = parser.parse_args(argv)
    faults = run(args.source, args.target)
    for fault in faults:
        print(fault, file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
