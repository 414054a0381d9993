"""SPEF as OpenRCX writes it: each net's total, connections, capacitors and resistors."""
import re


class SpefError(ValueError):
    pass


def unit(text, key, units, path):
    """The scale of a *C_UNIT or *R_UNIT line to farad or ohm."""
    found = re.search(rf"^\*{key}\s+(\S+)\s+(\S+)", text, re.M)
    if not found or found.group(2).upper() not in units:
        raise SpefError(f"{path}: no *{key} in {' or '.join(units)}")
    try:
        return float(found.group(1)) * units[found.group(2).upper()]
    except ValueError:
        raise SpefError(f"{path}: *{key} {found.group(1)!r}") from None


def read(text, path="SPEF"):
    """({net: {"total", "conn", "ground", "coupling", "res"}}, name) with capacitance in farad and
    resistance in ohm. conn holds (instance or None for a port, pin, direction, cell or None) in the
    file's order; capacitors and resistors keep the file's node names, which name() maps back."""
    farad = unit(text, "C_UNIT", {"FF": 1e-15, "PF": 1e-12}, path)
    ohm = unit(text, "R_UNIT", {"OHM": 1.0, "KOHM": 1e3}, path)
    head = text.split("*PORTS")[0].split("*D_NET")[0]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", head, re.M))

    def name(token):
        return names.get(token, token)

    nets = {}
    for section in re.findall(r"^\*D_NET .*?^\*END", text, re.M | re.S):
        lines = section.splitlines()
        first = lines[0].split()
        if len(first) != 3:
            raise SpefError(f"{path}: a *D_NET line without its net and total: {lines[0]!r}")
        net = name(first[1])
        try:
            total = float(first[2]) * farad
        except ValueError:
            raise SpefError(f"{path}: {net}: total {first[2]!r}") from None
        data = nets[net] = {"total": total, "conn": [], "ground": [], "coupling": [], "res": []}
        part = None
        for line in lines[1:-1]:
            tokens = line.split()
            if not tokens:
                continue
            if tokens[0] in ("*CONN", "*CAP", "*RES"):
                part = tokens[0]
                continue
            try:
                connection = part == "*CONN" and tokens[0] in ("*P", "*I") and len(tokens) >= 3
                if connection and tokens[2] in ("I", "O", "B"):
                    cell = tokens[tokens.index("*D") + 1] if "*D" in tokens[3:-1] else None
                    if tokens[0] == "*P":
                        data["conn"].append((None, name(tokens[1]), tokens[2], None))
                    else:
                        instance, _, pin = tokens[1].rpartition(":")
                        data["conn"].append((name(instance), pin, tokens[2], cell))
                elif part == "*CAP" and len(tokens) == 3:
                    data["ground"].append((tokens[1], float(tokens[2]) * farad))
                elif part == "*CAP" and len(tokens) == 4:
                    data["coupling"].append((tokens[1], tokens[2], float(tokens[3]) * farad))
                elif part == "*RES" and len(tokens) == 4:
                    data["res"].append((tokens[1], tokens[2], float(tokens[3]) * ohm))
                else:
                    raise ValueError
            except ValueError:
                raise SpefError(f"{path}: net {net}: line not read: {line.strip()!r}") from None
        if part is None:
            raise SpefError(f"{path}: net {net} has no *CONN section")
    if not nets:
        raise SpefError(f"{path}: no *D_NET")
    return nets, name
