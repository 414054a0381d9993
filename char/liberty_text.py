"""Liberty text of the row cells and bu_esdin_diff from characterised figures."""
import math
from dataclasses import dataclass, field

PG_PINS = (("VBIAS", "primary_power"), ("VDD", "primary_power"), ("VSS", "primary_ground"))
PAD_PG_PINS = (("VDD", "primary_power"), ("VSS", "primary_ground"))
DELAY_TEMPLATE = "delay_7x7"
POWER_TEMPLATE = "energy_7x7"
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


class LibertyError(Exception):
    """A figure is missing, not a finite number, or a table has the wrong shape."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vbias: float


@dataclass
class Thresholds:
    delay_in: float = 0.5
    delay_out: float = 0.5
    slew_lower: float = 0.2
    slew_upper: float = 0.8

    def fractions(self):
        return {"delay_in": self.delay_in, "delay_out": self.delay_out,
                "slew_lower": self.slew_lower, "slew_upper": self.slew_upper}


@dataclass
class CellFigures:
    name: str
    area: float
    kind: str                      # physical, tie, logic or pads
    input: str = ""
    output: str = ""
    function: str = ""
    sense: str = ""
    slews: tuple = ()
    loads: tuple = ()
    tables: dict = field(default_factory=dict)
    rise_capacitance: list = field(default_factory=list)
    fall_capacitance: list = field(default_factory=list)
    leakage: list = field(default_factory=list)     # (when, pW), when empty for a tie
    pad_capacitance: dict = field(default_factory=dict)    # pin: pF, kind pads


def number(value):
    """value as Liberty text, six significant digits."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{value!r} is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{value!r} is not a finite number")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index_text(values):
    if len(values) < 2:
        raise LibertyError(f"an index needs at least 2 points, got {len(values)}")
    for before, after in zip(values, values[1:]):
        if not after > before:
            raise LibertyError(f"index {list(values)} does not increase")
    return ", ".join(number(v) for v in values)


def table(kind, template, index_1, index_2, values, indent):
    """Lines of one lookup table: values[i][j] at index_1[i] and index_2[j]."""
    pad = " " * indent
    if len(values) != len(index_1):
        raise LibertyError(f"{kind}: {len(values)} rows for {len(index_1)} index_1 points")
    rows = []
    for i, row in enumerate(values):
        if len(row) != len(index_2):
            raise LibertyError(f"{kind}: row {i} holds {len(row)} values for {len(index_2)} index_2 points")
        try:
            rows.append(", ".join(number(v) for v in row))
        except LibertyError as error:
            raise LibertyError(f"{kind}: row {i}: {error}") from None
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{index_text(index_1)}");',
             f'{pad}  index_2 ("{index_text(index_2)}");',
             f"{pad}  values ( \\"]
    for i, text in enumerate(rows):
        end = ", \\" if i < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{text}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def mean(values):
    if not values:
        raise LibertyError("no values to average")
    return sum(values) / len(values)


def span(values):
    """(least, greatest) of values."""
    if not values:
        raise LibertyError("no values for a range")
    return min(values), max(values)


def pg_pin_lines(pins=PG_PINS):
    lines = []
    for name, kind in pins:
        lines += [f"    pg_pin ({name}) {{",
                  f"      pg_type : {kind};",
                  f"      voltage_name : {name};",
                  "    }"]
    return lines


def signal_pin_links():
    return ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]


def leakage_lines(cell):
    if not cell.leakage:
        raise LibertyError(f"{cell.name}: no leakage state")
    lines = [f"    cell_leakage_power : {number(mean([v for _, v in cell.leakage]))};"]
    for when, value in cell.leakage:
        lines.append("    leakage_power () {")
        if when:
            lines.append(f'      when : "{when}";')
        lines += [f"      value : {number(value)};",
                  "      related_pg_pin : VDD;",
                  "    }"]
    return lines


def logic_cell_lines(cell, max_transition):
    for name in TIMING_TABLES + POWER_TABLES:
        if name not in cell.tables:
            raise LibertyError(f"{cell.name}: no {name} table")
    rise = mean(cell.rise_capacitance)
    fall = mean(cell.fall_capacitance)
    rise_low, rise_high = span(cell.rise_capacitance)
    fall_low, fall_high = span(cell.fall_capacitance)
    lines = [f"    pin ({cell.input}) {{",
             "      direction : input;",
             *signal_pin_links(),
             f"      capacitance : {number((rise + fall) / 2)};",
             f"      rise_capacitance : {number(rise)};",
             f"      rise_capacitance_range ({number(rise_low)}, {number(rise_high)});",
             f"      fall_capacitance : {number(fall)};",
             f"      fall_capacitance_range ({number(fall_low)}, {number(fall_high)});",
             f"      max_transition : {number(max_transition)};",
             "    }",
             f"    pin ({cell.output}) {{",
             "      direction : output;",
             f'      function : "{cell.function}";',
             *signal_pin_links(),
             f"      min_capacitance : {number(cell.loads[0])};",
             f"      max_capacitance : {number(cell.loads[-1])};",
             "      timing () {",
             f'        related_pin : "{cell.input}";',
             f"        timing_sense : {cell.sense};",
             "        timing_type : combinational;"]
    for name in TIMING_TABLES:
        lines += table(name, DELAY_TEMPLATE, cell.slews, cell.loads, cell.tables[name], 8)
    lines += ["      }",
              "      internal_power () {",
              f'        related_pin : "{cell.input}";',
              "        related_pg_pin : VDD;"]
    for name in POWER_TABLES:
        lines += table(name, POWER_TEMPLATE, cell.slews, cell.loads, cell.tables[name], 8)
    lines += ["      }", "    }"]
    return lines


def pad_cell_lines(cell):
    """Pins that only load their nets: a direction and a capacitance, no arc."""
    if not cell.pad_capacitance:
        raise LibertyError(f"{cell.name}: no pad capacitance")
    lines = pg_pin_lines(PAD_PG_PINS)
    for pin, capacitance in cell.pad_capacitance.items():
        try:
            value = number(capacitance)
        except LibertyError as error:
            raise LibertyError(f"{cell.name}/{pin}: {error}") from None
        if not capacitance > 0:
            raise LibertyError(f"{cell.name}/{pin}: capacitance {value}")
        lines += [f"    pin ({pin}) {{",
                  "      direction : inout;",
                  *signal_pin_links(),
                  f"      capacitance : {value};",
                  "    }"]
    return lines


def cell_lines(cell, max_transition):
    if not cell.area > 0:
        raise LibertyError(f"{cell.name}: area {cell.area!r}")
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]
    if cell.kind == "physical":
        lines += pg_pin_lines()
    elif cell.kind == "tie":
        lines += leakage_lines(cell)
        lines += pg_pin_lines()
        lines += [f"    pin ({cell.output}) {{",
                  "      direction : output;",
                  f'      function : "{cell.function}";',
                  *signal_pin_links(),
                  "    }"]
    elif cell.kind == "logic":
        lines += leakage_lines(cell)
        lines += pg_pin_lines()
        lines += logic_cell_lines(cell, max_transition)
    elif cell.kind == "pads":
        lines += pad_cell_lines(cell)
    else:
        raise LibertyError(f"{cell.name}: unknown kind {cell.kind!r}")
    lines.append("  }")
    return lines


def library(name, corner, thresholds, slews, loads, cells, generator):
    """Whole Liberty text of one corner, with slews and loads as the templates' indices."""
    library_name = f"{name}_{corner.name}"
    pct = {key: number(100 * value) for key, value in thresholds.fractions().items()}
    lines = [f"/* {generator} */",
             f"library ({library_name}) {{",
             "  technology (cmos);",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1uA";',
             '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1pW";',
             "  capacitive_load_unit (1, pf);",
             "  nom_process : 1;",
             f"  nom_temperature : {number(corner.temp)};",
             f"  nom_voltage : {number(corner.vdd)};",
             f"  voltage_map (VBIAS, {number(corner.vbias)});",
             f"  voltage_map (VDD, {number(corner.vdd)});",
             "  voltage_map (VSS, 0);",
             f"  operating_conditions ({corner.name}) {{",
             "    process : 1;",
             f"    temperature : {number(corner.temp)};",
             f"    voltage : {number(corner.vdd)};",
             "  }",
             f"  default_operating_conditions : {corner.name};"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {pct['delay_in']};",
                  f"  output_threshold_pct_{edge} : {pct['delay_out']};",
                  f"  slew_lower_threshold_pct_{edge} : {pct['slew_lower']};",
                  f"  slew_upper_threshold_pct_{edge} : {pct['slew_upper']};"]
    lines += ["  slew_derate_from_library : 1;",
              "  default_cell_leakage_power : 0;",
              "  default_fanout_load : 1;",
              "  default_inout_pin_cap : 0;",
              "  default_input_pin_cap : 0;",
              "  default_output_pin_cap : 0;",
              "  default_leakage_power_density : 0;",
              f"  default_max_transition : {number(slews[-1])};",
              f"  lu_table_template ({DELAY_TEMPLATE}) {{",
              "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{index_text(slews)}");',
              f'    index_2 ("{index_text(loads)}");',
              "  }",
              f"  power_lut_template ({POWER_TEMPLATE}) {{",
              "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{index_text(slews)}");',
              f'    index_2 ("{index_text(loads)}");',
              "  }"]
    for cell in cells:
        lines += cell_lines(cell, slews[-1])
    lines.append("}")
    return "\n".join(lines) + "\n"
