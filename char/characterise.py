"""NLDM Liberty of the row cells, and bu_esdin_diff's pad capacitance, from ngspice runs on extracted netlists."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import area_table  # noqa: E402
import input_edge  # noqa: E402
import liberty_text  # noqa: E402
import waveform  # noqa: E402
from liberty_text import CellFigures, Corner, LibertyError, Thresholds  # noqa: E402
from input_edge import WaveformError  # noqa: E402
from waveform import MeasureError, NotSettled  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
SPICEINIT = os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit")
MOS_LIB = "cornerMOSlv.lib"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RAILS = ("VBIAS", "VDD", "VSS")

# The kit's own index grids: input slew of every sg13g2 cell, loads of
# sg13g2_inv_1 and sg13g2_buf_2 (ns, pF)
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_X1 = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
LOADS_X2 = (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)

# VBIAS feeds no device of a row cell. It is held at the gate voltage of the
# block's bias master (doc/template.md), which voltage_map states, and
# signoff's arcs and logic benches read it from there.
MASTER_W = 2e-6
MASTER_L = 0.5e-6
MASTER_CURRENT = 100e-6

# Transient runs. Gear with a tight trtol came within 0.5 % of a run at
# trtol 0.05 and reltol 1e-5 on bu_inv1, at a tenth of its time points.
TRAN_OPTIONS = ".option method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16"
START = 0.2e-9
STEPS_PER_EDGE = 10
FASTEST_EDGE = 0.1e-9
WINDOW_STEPS = 500

# Each edge gets 1 ns plus 50 kohm times the largest load to settle within
# 1 % of VDD; a row whose output still moves is run again with twice the time.
SETTLE_BASE = 1e-9
SETTLE_PER_FARAD = 5e4
SETTLE_TRIES = 3
SETTLED = 0.01
LOGIC_LEVEL = 0.1


# bu_esdin_diff has no arcs. Its Liberty entry gives each pad's capacitance,
# measured as benches/esd.sp measures it: the imaginary part of the pad's
# current at 1 GHz with both pads at the receiver's common mode.
ESD = "bu_esdin_diff"
ESD_PADS = ("PADP", "PADN")
ESD_RAILS = ("VDD", "VSS")
ESD_COMMON_MODE = 0.6
ESD_FREQUENCY = 1e9
DIODE_LIB = "cornerDIO.lib"
# The kit's diode library has tt, ss and ff only, so the skewed MOS corners
# take its typical diodes.
DIODE_CORNERS = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


class CharError(Exception):
    """A corner, netlist, LEF or ngspice run could not serve; nothing is written."""


@dataclass(frozen=True)
class RowCell:
    name: str
    kind: str
    input: str = ""
    output: str = ""
    function: str = ""
    loads: tuple = ()
    rails: tuple = RAILS

    @property
    def inverting(self):
        return self.function.startswith("!")

    def output_high(self, input_high):
        if self.kind == "tie":
            return self.function == "1"
        return input_high != self.inverting


ROW = (
    RowCell("bu_tap", "physical"),
    RowCell("bu_tiehi", "tie", output="HI", function="1"),
    RowCell("bu_tielo", "tie", output="LO", function="0"),
    RowCell("bu_fill1", "physical"),
    RowCell("bu_fill2", "physical"),
    RowCell("bu_fill4", "physical"),
    RowCell("bu_inv1", "logic", "A", "Y", "!A", LOADS_X1),
    RowCell("bu_buf2", "logic", "A", "X", "A", LOADS_X2),
)


# Inputs

def config_files(config, root=ROOT):
    """(path, data) of a sign-off configuration and of every file it includes, in reading order."""
    files = []
    pending = [config]
    while pending:
        path = pending.pop(0)
        try:
            with open(os.path.join(root, path), "rb") as f:
                data = tomllib.load(f)
        except OSError as error:
            raise CharError(f"{path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise CharError(f"{path}: {error}") from None
        files.append((path, data))
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else list(include)
    return files


def corner_from_config(config, name):
    """(process, vdd, temp) of corner name in the config or the files it includes."""
    seen = []
    for path, data in config_files(config):
        for entry in data.get("corner", []):
            seen.append(entry.get("name"))
            if entry.get("name") == name:
                try:
                    return entry["process"], float(entry["vdd"]), float(entry["temp"])
                except (KeyError, TypeError, ValueError) as error:
                    raise CharError(f"{path}: corner {name}: {error!r}") from None
    raise CharError(f"corner {name} is not in {config} (it has {', '.join(map(str, seen)) or 'none'})")


def parse_corner(text, config):
    """A corner named in the config, or NAME:PROCESS:VDD:TEMP for one it does not list."""
    parts = text.split(":")
    if len(parts) == 1:
        process, vdd, temp = corner_from_config(config, text)
    elif len(parts) == 4:
        try:
            process, vdd, temp = parts[1], float(parts[2]), float(parts[3])
        except ValueError:
            raise CharError(f"corner {text!r}: VDD and temperature must be numbers") from None
    else:
        raise CharError(f"corner {text!r}: a name, or NAME:PROCESS:VDD:TEMP")
    name = parts[0]
    if not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise CharError(f"corner name {name!r}")
    if process not in PROCESSES:
        raise CharError(f"corner {name}: process {process!r} is none of {', '.join(PROCESSES)}")
    if not 0 < vdd < 2 or not -60 <= temp <= 200:
        raise CharError(f"corner {name}: VDD {vdd} V or temperature {temp} C out of range")
    return name, process, vdd, temp


def lef_area(path, cell):
    """Area in um2 from the SIZE line of cell's MACRO in a LEF file."""
    try:
        return round(area_table.macro_area_um2(path, cell), 6)
    except OSError as error:
        raise CharError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise CharError(str(error)) from None


def subckt_port_list(path, name):
    """Port names of the .subckt called name in path."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as error:
        raise CharError(f"{path}: {error.strerror}") from None
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharError(f"{path}: no .subckt {name}")


def subckt_ports(path, cell):
    """Port names of cell's .subckt in path, checked against its pins and rails."""
    ports = subckt_port_list(path, cell.name)
    needed = [p for p in (cell.input, cell.output) if p] + list(cell.rails)
    missing = [p for p in needed if p not in ports]
    extra = [p for p in ports if p not in needed]
    if missing or extra:
        raise CharError(f"{path}: {cell.name} ports {' '.join(ports)}; missing {missing}, unexpected {extra}")
    return ports


# ngspice

def shown(path):
    """path relative to the project when it lies inside it."""
    relative = os.path.relpath(path, ROOT)
    return path if relative.startswith("..") else relative


def run_ngspice(folder, deck_name, deck, outputs):
    """Run one deck in its own folder; every file in outputs must appear, and no error."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    if not os.path.isfile(SPICEINIT):
        raise CharError(f"{SPICEINIT}: the kit's ngspice setup is missing")
    shutil.copy(SPICEINIT, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, deck_name), "w") as f:
        f.write(deck)
    # the kit's .spiceinit loads its OSDI models from $PDK_ROOT/$PDK
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = os.path.join(folder, "ngspice.log")
    try:
        with open(log, "w") as f:
            result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=env,
                                    stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise CharError(f"ngspice: {error.strerror}") from None
    with open(log) as f:
        text = f.read()
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|timestep too small|singular matrix|unknown model", line, re.I)]
    if result.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {result.returncode}"
        raise CharError(f"{shown(log)}: {reason}")
    for name in outputs:
        if not os.path.isfile(os.path.join(folder, name)):
            raise CharError(f"{shown(log)}: ngspice wrote no {name}")


def read_columns(path):
    """{vector name: list of values} from a wrdata file with vector names."""
    with open(path) as f:
        lines = f.read().splitlines()
    if len(lines) < 2:
        raise CharError(f"{path}: no data")
    names = lines[0].split()
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise CharError(f"{path}: repeated column names")
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise CharError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            try:
                columns[name].append(float(word))
            except ValueError:
                raise CharError(f"{path}:{number}: {word!r} is not a number") from None
    return columns


def deck_head(title, corner, netlist):
    return [f"* {title}",
            f".lib {MOS_LIB} mos_{corner.process}",
            f".include {netlist}",
            f".temp {corner.temp:g}"]


def control(analysis, data_file, vectors):
    return [".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            analysis,
            f"wrdata {data_file} {' '.join(vectors)}",
            ".endc",
            ".end"]


def instance(cell, ports, index, input_node):
    nodes = {"VBIAS": f"vbias{index}", "VDD": f"vdd{index}", "VSS": "0",
             cell.output: f"out{index}"}
    if cell.input:
        nodes[cell.input] = input_node
    return f"x{index} {' '.join(nodes[p] for p in ports)} {cell.name}"


def supplies(corner, index):
    return [f"vdd{index} vdd{index} 0 {corner.vdd:g}",
            f"vbias{index} vbias{index} 0 {corner.vbias:.6g}"]


def source_power(corner, columns, index, input_level=None):
    """Power that instance index draws from its supplies and input source at a DC point, in W."""
    power = (corner.vdd * -columns[f"i(vdd{index})"][0]
             + corner.vbias * -columns[f"i(vbias{index})"][0])
    if input_level is not None:
        power += input_level * -columns[f"i(vin{index})"][0]
    return power


def vbias_job(folder, corner):
    """Gate voltage of the block's VBIAS master at the corner, in V."""
    deck = ["* VBIAS master, diode-connected",
            f".lib {MOS_LIB} mos_{corner.process}",
            f".temp {corner.temp:g}",
            f"iref 0 gate {MASTER_CURRENT:g}",
            f"xmaster gate gate 0 0 sg13_lv_nmos w={MASTER_W:g} l={MASTER_L:g}"]
    deck += control("op", "vbias.txt", ["v(gate)"])
    run_ngspice(folder, "vbias.sp", "\n".join(deck) + "\n", ["vbias.txt"])
    columns = read_columns(os.path.join(folder, "vbias.txt"))
    value = columns.get("v(gate)", [None])[0]
    if value is None or not 0 < value < corner.vdd:
        raise CharError(f"{folder}: VBIAS master at {value!r} V")
    return value


def states(cell):
    """(when, input high) of every leakage state."""
    if cell.kind == "tie":
        return [("", None)]
    return [(f"!{cell.input}", False), (cell.input, True)]


def leakage_job(folder, cell, corner, netlist, ports):
    """[(when, pW)] of every state, each output checked against the function.

    The input source's power counts too: it feeds the gate leakage.
    """
    deck = deck_head(f"{cell.name} leakage, {corner.name}", corner, netlist)
    vectors = []
    for index, (_, high) in enumerate(states(cell)):
        deck += supplies(corner, index)
        if cell.input:
            deck.append(f"vin{index} in{index} 0 {corner.vdd if high else 0:g}")
            vectors.append(f"i(vin{index})")
        deck.append(instance(cell, ports, index, f"in{index}"))
        vectors += [f"v(out{index})", f"i(vdd{index})", f"i(vbias{index})"]
    deck += control("op", "leak.txt", vectors)
    run_ngspice(folder, "leak.sp", "\n".join(deck) + "\n", ["leak.txt"])
    columns = read_columns(os.path.join(folder, "leak.txt"))
    figures = []
    for index, (when, high) in enumerate(states(cell)):
        try:
            level = columns[f"v(out{index})"][0]
            input_level = None if high is None else corner.vdd if high else 0.0
            power = source_power(corner, columns, index, input_level)
        except KeyError as error:
            raise CharError(f"{folder}: no {error} in leak.txt") from None
        target = corner.vdd if cell.output_high(high) else 0.0
        if abs(level - target) > LOGIC_LEVEL * corner.vdd:
            state = f"with {when}" if when else "tied"
            raise CharError(f"{cell.name} at {corner.name}, {state}: {cell.output} at {level:.4g} V, "
                            f"not at {target:g} V as {cell.function} says")
        figures.append((when, power * 1e12))
    return figures


def arc_times(slew, settle, thresholds, shape):
    """(edge duration, rising edge start, falling edge start, end) of the input waveform, in s."""
    duration = input_edge.duration(shape, slew, thresholds.slew_lower, thresholds.slew_upper)
    rise = START
    fall = rise + duration + settle
    return duration, rise, fall, fall + duration + settle


def input_pwl(shape, slew, thresholds, rise, fall, vdd):
    """The input source's pwl: low, the edge up at rise, the edge down at fall."""
    pairs = ["0 0"]
    for start, rising in ((rise, True), (fall, False)):
        pairs += input_edge.pwl_pairs(shape, slew, thresholds.slew_lower, thresholds.slew_upper, start, rising, vdd)
    return f"pwl({' '.join(pairs)})"


def arc_deck(cell, corner, netlist, ports, slew, settle, thresholds, shape):
    _, rise, fall, end = arc_times(slew, settle, thresholds, shape)
    step = max(min(slew, FASTEST_EDGE) / STEPS_PER_EDGE, end / WINDOW_STEPS)
    deck = deck_head(f"{cell.name} {cell.input} to {cell.output}, {corner.name}, "
                     f"input slew {slew * 1e9:g} ns", corner, netlist)
    vectors = []
    for index, load in enumerate(cell.loads):
        deck += supplies(corner, index)
        deck.append(f"vin{index} in{index} 0 {input_pwl(shape, slew, thresholds, rise, fall, corner.vdd)}")
        deck.append(instance(cell, ports, index, f"in{index}"))
        # The load has its own ammeter, so its charge cancels sample by sample in the
        # internal energy. Subtracting C V^2 instead left 0.9 fJ of gear's error at 0.3 pF.
        deck.append(f"vload{index} out{index} load{index} 0")
        deck.append(f"cload{index} load{index} 0 {load * 1e-12:.6g}")
        vectors += [f"v(in{index})", f"v(out{index})", f"i(vdd{index})", f"i(vbias{index})",
                    f"i(vin{index})", f"i(vload{index})"]
    deck.append(TRAN_OPTIONS)
    # past the window by two steps, so that its end lies inside the samples
    deck += control(f"tran {step:.4g} {end + 2 * step:.6g} 0 {step:.4g}", "arc.txt", vectors)
    return "\n".join(deck) + "\n"


def arc_job(folder, cell, corner, netlist, ports, slew_index, thresholds, shape):
    """Both edges of every load at one input slew: delays, slews, energies, input charge."""
    slew = SLEWS[slew_index] * 1e-9
    settle = SETTLE_BASE + SETTLE_PER_FARAD * cell.loads[-1] * 1e-12
    for attempt in range(SETTLE_TRIES):
        deck = arc_deck(cell, corner, netlist, ports, slew, settle, thresholds, shape)
        run_ngspice(folder, "arc.sp", deck, ["arc.txt"])
        columns = read_columns(os.path.join(folder, "arc.txt"))
        try:
            return measure_arc(cell, corner, columns, slew, settle, thresholds, shape)
        except NotSettled as error:
            if attempt == SETTLE_TRIES - 1:
                raise CharError(f"{cell.name} at {corner.name}, input slew {SLEWS[slew_index]} ns: "
                                f"{error} after {SETTLE_TRIES} windows") from None
        except MeasureError as error:
            raise CharError(f"{cell.name} at {corner.name}, input slew {SLEWS[slew_index]} ns: "
                            f"{error}") from None
        settle *= 2


def measure_arc(cell, corner, columns, slew, settle, thresholds, shape):
    duration, rise, fall, end = arc_times(slew, settle, thresholds, shape)
    times = columns.get("time")
    if times is None:
        raise MeasureError("arc.txt has no time column")
    results = []
    for index, load in enumerate(cell.loads):
        try:
            vin = columns[f"v(in{index})"]
            vout = columns[f"v(out{index})"]
            ivdd = columns[f"i(vdd{index})"]
            ivbias = columns[f"i(vbias{index})"]
            iin = columns[f"i(vin{index})"]
            iload = columns[f"i(vload{index})"]
        except KeyError as error:
            raise MeasureError(f"arc.txt has no {error}") from None
        edges = {}
        for input_rising, start, stop in ((True, rise, fall), (False, fall, end)):
            output_rising = input_rising != cell.inverting
            target = corner.vdd if output_rising else 0.0
            waveform.settled(times, vout, start, corner.vdd - target, SETTLED * corner.vdd)
            waveform.settled(times, vout, stop, target, SETTLED * corner.vdd)
            delay, out_slew = waveform.edge(times, vin, vout, corner.vdd, input_rising, output_rising,
                                            start, stop, thresholds.fractions())
            supply_energy = (corner.vdd * -waveform.integral(times, ivdd, start, stop)
                             + corner.vbias * -waveform.integral(times, ivbias, start, stop))
            load_energy = corner.vdd * waveform.integral(times, iload, start, stop) if output_rising else 0.0
            charge = -waveform.integral(times, iin, start, stop)
            edge_charge = -waveform.integral(times, iin, start, start + duration)
            edges[input_rising] = {"output_rising": output_rising, "delay": delay, "slew": out_slew,
                                   "energy": supply_energy - load_energy, "window": stop - start,
                                   "charge": charge, "edge_charge": edge_charge}
        results.append(edges)
    return results


# The ESD cell's pads

def esd_ports(path):
    """Port names of bu_esdin_diff's .subckt in path: both pads and both rails, in any order."""
    ports = subckt_port_list(path, ESD)
    needed = ESD_PADS + ESD_RAILS
    if sorted(ports) != sorted(needed):
        raise CharError(f"{path}: {ESD} ports {' '.join(ports)}, not {' '.join(needed)}")
    return ports


def esd_deck(corner, netlist, ports):
    """One instance per pad, that pad driven by the AC source and the other held, as in benches/esd.sp."""
    deck = [f"* {ESD} pad capacitance, {corner.name}",
            f".lib {DIODE_LIB} {DIODE_CORNERS[corner.process]}",
            f".include {netlist}",
            f".temp {corner.temp:g}",
            f"vdd vdd 0 {corner.vdd:g}"]
    vectors = []
    for index, driven in enumerate(ESD_PADS):
        nodes = {"VDD": "vdd", "VSS": "0"}
        for pad in ESD_PADS:
            nodes[pad] = f"{pad.lower()}{index}"
            deck.append(f"v{pad.lower()}{index} {nodes[pad]} 0 dc {ESD_COMMON_MODE:g} "
                        f"ac {1 if pad == driven else 0}")
        deck.append(f"x{index} {' '.join(nodes[p] for p in ports)} {ESD}")
        vectors.append(f"c_{driven.lower()}")
    deck += [".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"ac lin 1 {ESD_FREQUENCY:g} {ESD_FREQUENCY:g}"]
    for index, driven in enumerate(ESD_PADS):
        deck.append(f"let c_{driven.lower()} = abs(imag(i(v{driven.lower()}{index}))) / (2 * pi * frequency)")
    deck += [f"wrdata esd.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def read_ac_point(path, names):
    """{name: value} from a wrdata file of one AC point, whose complex vectors take two columns
    under one name; the first of the two is the real part."""
    with open(path) as f:
        lines = [line.split() for line in f.read().splitlines() if line.strip()]
    if len(lines) != 2:
        raise CharError(f"{path}: {max(len(lines) - 1, 0)} data rows, not one")
    header, row = lines
    if len(row) != len(header):
        raise CharError(f"{path}: {len(row)} values for {len(header)} columns")
    values = {}
    for name in names:
        if name not in header:
            raise CharError(f"{path}: no {name}")
        word = row[header.index(name)]
        try:
            value = float(word)
        except ValueError:
            raise CharError(f"{path}: {name} {word!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise CharError(f"{path}: {name} = {word}")
        values[name] = value
    return values


def esd_job(folder, corner, netlist, ports):
    """{pad: capacitance in F} of bu_esdin_diff at one corner."""
    if corner.process not in DIODE_CORNERS:
        raise CharError(f"{ESD}: no diode models for process {corner.process!r}")
    run_ngspice(folder, "esd.sp", esd_deck(corner, netlist, ports), ["esd.txt"])
    values = read_ac_point(os.path.join(folder, "esd.txt"), [f"c_{pad.lower()}" for pad in ESD_PADS])
    return {pad: values[f"c_{pad.lower()}"] for pad in ESD_PADS}


# Jobs

RUNNERS = {"vbias": vbias_job, "leak": leakage_job, "arc": arc_job, "esd": esd_job}


def job(task):
    kind, args = task
    try:
        return RUNNERS[kind](*args)
    except (CharError, MeasureError, WaveformError) as error:
        return CharError(str(error))


def run_jobs(tasks, workers):
    """{key: result} of every (key, (kind, args)) in tasks; any failure fails them all."""
    keys = [key for key, _ in tasks]
    if workers == 1:
        results = [job(task) for _, task in tasks]
    else:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(job, [task for _, task in tasks]))
    failures = [str(value) for value in results if isinstance(value, CharError)]
    if failures:
        raise CharError("\n".join(failures))
    return dict(zip(keys, results))


def assemble(cell, corner, area, leakage, arcs):
    """CellFigures of one logic cell from its leakage states and arc rows."""
    figures = CellFigures(cell.name, area, "logic", cell.input, cell.output, cell.function,
                          "negative_unate" if cell.inverting else "positive_unate",
                          SLEWS, cell.loads, leakage=leakage)
    leak_after = {True: dict(leakage)[cell.input] * 1e-12, False: dict(leakage)[f"!{cell.input}"] * 1e-12}
    tables = {name: [] for name in liberty_text.TIMING_TABLES + liberty_text.POWER_TABLES}
    for row in arcs:
        for name in tables:
            tables[name].append([None] * len(cell.loads))
        for j, edges in enumerate(row):
            for input_rising, edge in edges.items():
                side = "rise" if edge["output_rising"] else "fall"
                tables[f"cell_{side}"][-1][j] = edge["delay"] * 1e9
                tables[f"{side}_transition"][-1][j] = edge["slew"] * 1e9
                internal = edge["energy"] - leak_after[input_rising] * edge["window"]
                tables[f"{side}_power"][-1][j] = internal * 1e12
                capacitance = abs(edge["charge"]) / corner.vdd * 1e12
                (figures.rise_capacitance if input_rising else figures.fall_capacitance).append(capacitance)
    figures.tables = tables
    return figures


def characterise(corners, netlists, lef_dir, run_dir, workers, thresholds, shape, esd_netlist):
    """{corner name: [CellFigures]} for every corner, the row cells and then bu_esdin_diff."""
    areas = {cell.name: lef_area(os.path.join(lef_dir, f"{cell.name}.lef"), cell.name) for cell in ROW}
    areas[ESD] = lef_area(os.path.join(lef_dir, f"{ESD}.lef"), ESD)
    esd_ports_found = esd_ports(esd_netlist)
    simulated = [cell for cell in ROW if cell.kind != "physical"]
    ports = {cell.name: subckt_ports(os.path.join(netlists, f"{cell.name}.spice"), cell)
             for cell in simulated}
    netlist = {cell.name: os.path.abspath(os.path.join(netlists, f"{cell.name}.spice"))
               for cell in simulated}

    biases = run_jobs([(c.name, ("vbias", (os.path.join(run_dir, c.name, "vbias"), c))) for c in corners],
                      workers)
    for corner in corners:
        corner.vbias = round(biases[corner.name], 4)

    tasks = []
    for corner in corners:
        for cell in simulated:
            folder = os.path.join(run_dir, corner.name, cell.name)
            common = (cell, corner, netlist[cell.name], ports[cell.name])
            tasks.append(((corner.name, cell.name, "leak"), ("leak", (os.path.join(folder, "leak"), *common))))
            if cell.kind == "logic":
                for i in range(len(SLEWS)):
                    tasks.append(((corner.name, cell.name, i),
                                  ("arc", (os.path.join(folder, f"slew{i}"), *common, i, thresholds, shape))))
        tasks.append(((corner.name, ESD, "esd"),
                      ("esd", (os.path.join(run_dir, corner.name, ESD), corner, os.path.abspath(esd_netlist),
                               esd_ports_found))))
    values = run_jobs(tasks, workers)

    result = {}
    for corner in corners:
        cells = []
        for cell in ROW:
            if cell.kind == "physical":
                cells.append(CellFigures(cell.name, areas[cell.name], "physical"))
                continue
            leakage = values[(corner.name, cell.name, "leak")]
            if cell.kind == "tie":
                cells.append(CellFigures(cell.name, areas[cell.name], "tie", output=cell.output,
                                         function=cell.function, leakage=leakage))
                continue
            arcs = [values[(corner.name, cell.name, i)] for i in range(len(SLEWS))]
            cells.append(assemble(cell, corner, areas[cell.name], leakage, arcs))
        pads = {pad: farads * 1e12 for pad, farads in values[(corner.name, ESD, "esd")].items()}
        cells.append(CellFigures(ESD, areas[ESD], "pads", pad_capacitance=pads))
        result[corner.name] = cells
    return result


def workers_available():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", metavar="CORNER",
                        help="a corner of the config, or NAME:PROCESS:VDD:TEMP (process tt ss ff sf fs)")
    parser.add_argument("--out-dir", required=True, help="folder for LIBRARY_CORNER.lib")
    parser.add_argument("--config", default="signoff/bulkrow.toml",
                        help="sign-off configuration whose [[corner]] entries name the corners and whose "
                             "[models] waveform is the input edge")
    parser.add_argument("--library", default="bulkrow", help="library name before the corner")
    parser.add_argument("--netlists", default="build/extracted",
                        help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", default="lef", help="folder of CELL.lef, for the areas")
    parser.add_argument("--esd-netlist", default="build/pex/bu_esdin_diff.spice",
                        help="extracted netlist of bu_esdin_diff, for its pads' capacitance")
    parser.add_argument("--run-dir", default="build/run/char", help="one ngspice folder per job below this")
    parser.add_argument("--jobs", type=int, default=workers_available(),
                        help="parallel ngspice runs, one thread each (default: the CPUs this process may use)")
    args = parser.parse_args(argv)

    try:
        corners = []
        for text in args.corners:
            name, process, vdd, temp = parse_corner(text, args.config)
            corners.append(Corner(name, process, vdd, temp, vbias=math.nan))
        if len({c.name for c in corners}) != len(corners):
            raise CharError("a corner is named twice")
        if args.jobs < 1:
            raise CharError(f"--jobs {args.jobs}")
        thresholds = Thresholds()
        shape = input_edge.from_config(config_files(args.config))
        figures = characterise(corners, args.netlists, args.lef, args.run_dir, args.jobs, thresholds, shape,
                               args.esd_netlist)
        texts = {}
        for corner in corners:
            texts[corner.name] = liberty_text.library(
                args.library, corner, thresholds, SLEWS, LOADS_X1, figures[corner.name],
                "Generated by char/characterise.py from the extracted netlists, every input edge shaped as "
                f"the [models] waveform of {args.config}; do not edit.")
    except (CharError, LibertyError, WaveformError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.out_dir, exist_ok=True)
    for name, text in texts.items():
        path = os.path.join(args.out_dir, f"{args.library}_{name}.lib")
        with open(path + ".tmp", "w") as f:
            f.write(text)
        os.replace(path + ".tmp", path)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
