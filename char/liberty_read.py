"""Cells, pin capacitances, timing and power tables of a Liberty file, through liberty-parser."""
import bisect

from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_multi_liberty
from liberty.tokenized import UnexpectedToken
from liberty.types import EscapedString

PIN_FIGURES = ("capacitance", "rise_capacitance", "fall_capacitance")
PIN_RANGES = ("rise_capacitance_range", "fall_capacitance_range")
# Constraint arcs carry no timing_sense
SENSELESS = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
             "recovery_falling", "removal_rising", "removal_falling", "min_pulse_width",
             "minimum_period", "skew_rising", "skew_falling", "non_seq_setup_rising",
             "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling", "nochange_high_high",
             "nochange_high_low", "nochange_low_high", "nochange_low_low")


class LibertyReadError(ValueError):
    """The file can't be read, liberty-parser refused it, or a group lacks what a table needs."""


def text_of(value):
    """An attribute value or argument list from liberty-parser as text, without quotes."""
    if isinstance(value, list):
        return ", ".join(text_of(item) for item in value)
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def numbers(text, what):
    try:
        return [float(value) for value in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyReadError(f"{what}: {text!r} is not a list of numbers") from None


def parse_failure(path, error):
    """A LibertyReadError saying where liberty-parser stopped and what it found there."""
    if not isinstance(error, ExceptionWithLineNum):
        return LibertyReadError(f"{path}: liberty-parser: {error}")
    detail, line = error.e, error.line_num
    if not isinstance(detail, UnexpectedToken):
        return LibertyReadError(f"{path}: line {line + 1}: liberty-parser: {detail!r}")
    expected = detail.expected
    if isinstance(expected, list):
        expected = " or ".join(f"'{token}'" for token in expected)
    found = "".join(detail.actual) if isinstance(detail.actual, list) else detail.actual
    if found is None:
        return LibertyReadError(f"{path}: the file ends where liberty-parser expected {expected}")
    return LibertyReadError(f"{path}: line {line + 1}: liberty-parser expected {expected}, found {found!r}")


def attribute(group, name):
    """The last value of a simple attribute as text, or None."""
    values = group.get_attributes(name)
    return text_of(values[-1]) if values else None


def templates(library, path):
    """{template name: (index_1, index_2)} of the library's table templates; an index may be None."""
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            name = text_of(group.args)
            indices = []
            for key in ("index_1", "index_2"):
                values = group.get_attributes(key)
                indices.append(numbers(text_of(values[0]), f"{path}: {kind} {name}") if values else None)
            found[name] = tuple(indices)
    return found


def tables(group, what, known):
    """{table name: (index_1, index_2, rows)} of every lookup table in group.

    A table of one variable is (index_1, [], [values]), a scalar ([], [], [[value]]).
    """
    result = {}
    for table in group.groups:
        where = f"{what} {table.group_name}"
        values = table.get_attributes("values")
        if not values:
            raise LibertyReadError(f"{where} lacks its values")
        rows = [numbers(text_of(row), where) for row in values[0]]
        template = text_of(table.args)
        if template == "scalar":
            if len(rows) != 1 or len(rows[0]) != 1:
                raise LibertyReadError(f"{where} is a scalar of {sum(map(len, rows))} values")
            result[table.group_name] = ([], [], rows)
            continue
        index_1, index_2 = table.get_attributes("index_1"), table.get_attributes("index_2")
        first = numbers(text_of(index_1[0]), where) if index_1 else known.get(template, (None, None))[0]
        second = numbers(text_of(index_2[0]), where) if index_2 else known.get(template, (None, None))[1]
        if first is None:
            raise LibertyReadError(f"{where} lacks an index, and its template {template} gives none")
        if second is None:
            if len(rows) != 1 or len(rows[0]) != len(first):
                raise LibertyReadError(f"{where} is {len(rows)} rows for one of {len(first)}")
            result[table.group_name] = (first, [], rows)
            continue
        if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
            raise LibertyReadError(f"{where} is {len(rows)} rows for {len(first)} x {len(second)}")
        result[table.group_name] = (first, second, rows)
    return result


def counted(group, name, count, what):
    """The count numbers of attribute name, or None where the group has none."""
    text = attribute(group, name)
    if text is None:
        return None
    values = numbers(text, f"{what} {name}")
    if len(values) != count:
        raise LibertyReadError(f"{what} {name}: {len(values)} values, not {count}")
    return values


def pin_figures(pin_group, what):
    """{figure: value, range name: (least, greatest)} of a pin's capacitances that the file gives."""
    figures = {}
    for name in PIN_FIGURES:
        values = counted(pin_group, name, 1, what)
        if values is not None:
            figures[name] = values[0]
    for name in PIN_RANGES:
        values = counted(pin_group, name, 2, what)
        if values is not None:
            if values[0] > values[1]:
                raise LibertyReadError(f"{what} {name}: least {values[0]:g} above greatest {values[1]:g}")
            figures[name] = tuple(values)
    return figures


def check_units(library, path):
    """Refuse a library whose time or capacitance unit is not the ns and pF that the tables are read in."""
    time_unit = attribute(library, "time_unit")
    if time_unit is not None and time_unit.replace(" ", "") != "1ns":
        raise LibertyReadError(f"{path}: time_unit {time_unit}, not 1ns")
    load_unit = library.get_attributes("capacitive_load_unit")
    if load_unit:
        text = text_of(load_unit[-1]).replace(" ", "").lower()
        if text != "1,pf":
            raise LibertyReadError(f"{path}: capacitive_load_unit ({text}), not (1, pf)")


def read_liberty(path):
    """{cell: {"pins": {pin: capacitance pF}, "figures": {pin: pin_figures},
    "arcs": {(from, to): {"sense": s, "type": t, table: (i1, i2, rows)}},
    "constraints": {(from, to, type): {table: ...}}, "power": {(from, to): {table: ...}}}}.

    Times are in ns and capacitances in pF, the units where the file names none. A pin
    pair with two delay arcs, or two internal_power groups, has no entry: the tables of
    one state would stand for another's.
    """
    try:
        with open(path) as f:
            text = f.read()
    except OSError as error:
        raise LibertyReadError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LibertyReadError(f"{path}: not a text file") from None
    try:
        groups = parse_multi_liberty(text)
    except LibertyParserError as error:
        raise parse_failure(path, error) from None
    libraries = [group for group in groups if group.group_name == "library"]
    if len(libraries) != 1:
        raise LibertyReadError(f"{path}: {len(libraries)} library groups")
    check_units(libraries[0], path)
    known = templates(libraries[0], path)
    cells = {}
    for cell_group in libraries[0].get_groups("cell"):
        name = text_of(cell_group.args)
        cell = cells[name] = {"pins": {}, "figures": {}, "arcs": {}, "constraints": {}, "power": {}}
        repeated = {"arcs": set(), "constraints": set(), "power": set()}
        for pin_group in cell_group.get_groups("pin"):
            pin = text_of(pin_group.args)
            what = f"{path}: {name}/{pin}"
            cell["figures"][pin] = pin_figures(pin_group, what)
            if "capacitance" in cell["figures"][pin]:
                cell["pins"][pin] = cell["figures"][pin]["capacitance"]
            for timing in pin_group.get_groups("timing"):
                related, sense = attribute(timing, "related_pin"), attribute(timing, "timing_sense")
                kind = attribute(timing, "timing_type") or "combinational"
                if related is None or (sense is None and kind not in SENSELESS):
                    raise LibertyReadError(f"{what} has a timing group without related_pin or timing_sense")
                store, key = ("constraints", (related, pin, kind)) if kind in SENSELESS else ("arcs", (related, pin))
                if key in cell[store]:
                    repeated[store].add(key)
                cell[store][key] = {"sense": sense, "type": kind, **tables(timing, what, known)}
            for power in pin_group.get_groups("internal_power"):
                related = attribute(power, "related_pin")
                if related is None:
                    continue
                if (related, pin) in cell["power"]:
                    repeated["power"].add((related, pin))
                cell["power"][related, pin] = tables(power, f"{what} internal_power", known)
        for store, keys in repeated.items():
            for key in keys:
                del cell[store][key]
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
