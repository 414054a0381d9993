"""The characteriser's input edge: a kit sg13g2_buf_1 output, normalised for signoff's [models] waveform."""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise  # noqa: E402
import input_edge  # noqa: E402
import waveform  # noqa: E402
from characterise import CharError  # noqa: E402
from input_edge import WaveformError  # noqa: E402
from liberty_text import Corner, Thresholds  # noqa: E402
from waveform import MeasureError  # noqa: E402

DRIVER = "sg13g2_buf_1"
DRIVER_PORTS = {"A": "in", "X": "out", "VDD": "vdd", "VSS": "0"}

# The kit's typical corner, at which its Liberty was characterised, and the
# middle of its slew index
REFERENCE = Corner("typ_1p20V_25C", "tt", 1.2, 25, vbias=math.nan)
REFERENCE_SLEW = characterise.SLEWS[3] * 1e-9

# Shares of the swing at which the edge is sampled; 0 and 1 are extrapolated
LEVELS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99)

# Load search on the driver's output, bounded by count
LOAD_LIMIT = 1e-12
SEARCH_ROUNDS = 12
SLEW_TOLERANCE = 1e-3
STEPS_PER_SLEW = 40
WINDOW_STEPS = 20000


# The driver in ngspice

def driver_times(slew, load, thresholds=Thresholds()):
    """(ramp, rising start, falling start, end) of the driver's input, with time to settle."""
    settle = characterise.SETTLE_BASE + characterise.SETTLE_PER_FARAD * load
    return characterise.arc_times(slew, settle, thresholds, input_edge.RAMP)


def driver_deck(netlist, corner, slew, load, thresholds):
    """sg13g2_buf_1 driving load, its input an ideal ramp of slew up and then down."""
    _, rise, fall, end = driver_times(slew, load, thresholds)
    step = max(min(slew, 0.1e-9) / STEPS_PER_SLEW, end / WINDOW_STEPS)
    nodes = " ".join(DRIVER_PORTS[p] for p in driver_ports(netlist))
    deck = characterise.deck_head(f"{DRIVER} output edges, {corner.name}, input slew {slew * 1e9:g} ns, "
                                  f"load {load * 1e15:.4g} fF", corner, netlist)
    deck += [f"vdd vdd 0 {corner.vdd:g}",
             f"vin in 0 {characterise.input_pwl(input_edge.RAMP, slew, thresholds, rise, fall, corner.vdd)}",
             f"x1 {nodes} {DRIVER}",
             f"cload out 0 {load:.6g}",
             characterise.TRAN_OPTIONS]
    # run a little past the window, so that its end lies inside the samples
    deck += characterise.control(f"tran {step:.4g} {end + 2 * step:.6g} 0 {step:.4g}", "edge.txt", ["v(out)"])
    return "\n".join(deck) + "\n"


def driver_ports(netlist):
    ports = characterise.subckt_port_list(netlist, DRIVER)
    if sorted(ports) != sorted(DRIVER_PORTS):
        raise WaveformError(f"{netlist}: {DRIVER} ports {' '.join(ports)}, not {' '.join(sorted(DRIVER_PORTS))}")
    return ports


def run_driver(folder, netlist, corner, slew, load, thresholds):
    """(times, output) of the driver with load, each load in its own deck so that its time step fits its edges."""
    deck = driver_deck(netlist, corner, slew, load, thresholds)
    characterise.run_ngspice(folder, "edge.sp", deck, ["edge.txt"])
    columns = characterise.read_columns(os.path.join(folder, "edge.txt"))
    try:
        return columns["time"], columns["v(out)"]
    except KeyError as error:
        raise WaveformError(f"{folder}/edge.txt has no {error}") from None


def output_edge(times, values, corner, slew, load, rising, thresholds):
    """(start, end) of the driver's rising or falling output edge, settled at both ends."""
    _, rise, fall, end = driver_times(slew, load, thresholds)
    start, stop = (rise, fall) if rising else (fall, end)
    target = corner.vdd if rising else 0.0
    tolerance = characterise.SETTLED * corner.vdd
    waveform.settled(times, values, start, corner.vdd - target, tolerance)
    waveform.settled(times, values, stop, target, tolerance)
    return start, stop


def output_slew(times, values, corner, slew, load, rising, thresholds):
    """20/80 slew of the driver's output edge, in s."""
    start, stop = output_edge(times, values, corner, slew, load, rising, thresholds)
    lower = waveform.crossing(times, values, thresholds.slew_lower * corner.vdd, rising, start, stop)
    upper = waveform.crossing(times, values, thresholds.slew_upper * corner.vdd, rising, start, stop)
    return abs(upper - lower)


def edge_shape(times, values, corner, slew, load, rising, thresholds):
    """((time, share) at every LEVEL) of one output edge, time in units of its own 20/80 slew from 50 %."""
    start, stop = output_edge(times, values, corner, slew, load, rising, thresholds)
    at = {}
    for share in LEVELS + (thresholds.slew_lower, thresholds.slew_upper, 0.5):
        level = (share if rising else 1 - share) * corner.vdd
        at[share] = waveform.crossing(times, values, level, rising, start, stop)
    span = at[thresholds.slew_upper] - at[thresholds.slew_lower]
    return tuple(((at[s] - at[0.5]) / span, s) for s in LEVELS)


def find_loads(folder, netlist, corner, slew, thresholds):
    """{rising: (load in F, output slew in s, (times, output))} at which the driver's output slews as slew.

    Regula falsi on each edge's load between 0 and LOAD_LIMIT, with the Illinois
    rule, so that a bend in slew against load cannot hold one end of the bracket.
    """
    runs = {load: run_driver(os.path.join(folder, name), netlist, corner, slew, load, thresholds)
            for name, load in (("unloaded", 0.0), ("limit", LOAD_LIMIT))}
    found = {}
    for rising in (True, False):
        side = "rising" if rising else "falling"
        low, high = (output_slew(*runs[c], corner, slew, c, rising, thresholds) for c in (0.0, LOAD_LIMIT))
        if not low <= slew <= high:
            raise WaveformError(f"{DRIVER} at {corner.name} slews {low * 1e12:.2f} to {high * 1e12:.1f} ps on its "
                                f"{side} output between 0 and {LOAD_LIMIT * 1e15:g} fF, so it cannot make "
                                f"{slew * 1e12:.2f} ps")
        bracket = [[0.0, low - slew], [LOAD_LIMIT, high - slew]]
        stale = None
        for round_number in range(SEARCH_ROUNDS):
            (c0, e0), (c1, e1) = bracket
            load = c0 - e0 * (c1 - c0) / (e1 - e0)
            run = run_driver(os.path.join(folder, f"{side}{round_number}"), netlist, corner, slew, load, thresholds)
            reached = output_slew(*run, corner, slew, load, rising, thresholds)
            error = reached - slew
            if abs(error) <= SLEW_TOLERANCE * slew:
                found[rising] = (load, reached, run)
                break
            end = 0 if error < 0 else 1
            bracket[end] = [load, error]
            if stale == end:
                bracket[1 - end][1] /= 2
            stale = end
        else:
            raise WaveformError(f"{DRIVER} at {corner.name}: no load within {SLEW_TOLERANCE:.1%} of "
                                f"{slew * 1e12:.2f} ps on its {side} output after {SEARCH_ROUNDS} rounds")
    return found


def driven_edges(folder, netlist, corner, slew, thresholds):
    """{rising: (load, reached slew, normalised shape)} of the driver's output at slew."""
    result = {}
    for rising, (load, reached, (times, values)) in find_loads(folder, netlist, corner, slew, thresholds).items():
        result[rising] = (load, reached, edge_shape(times, values, corner, slew, load, rising, thresholds))
    return result


def declared(rise, fall):
    """The one waveform of both edges: each level's time the mean of the two, ends extrapolated to 0 and 1."""
    if [s for _, s in rise] != [s for _, s in fall]:
        raise WaveformError("rising and falling shapes are sampled at other levels")
    mean = [((rise_time + fall_time) / 2, s) for (rise_time, s), (fall_time, _) in zip(rise, fall)]
    (t0, s0), (t1, s1) = mean[0], mean[1]
    first = t0 - s0 * (t1 - t0) / (s1 - s0)
    (u0, r0), (u1, r1) = mean[-2], mean[-1]
    last = u1 + (1 - r1) * (u1 - u0) / (r1 - r0)
    points = [(first, 0.0)] + mean + [(last, 1.0)]
    return tuple((round(t - first, input_edge.DIGITS), s) for t, s in points)


def build(folder, netlist, corner=REFERENCE, slew=REFERENCE_SLEW, thresholds=Thresholds()):
    """The declared waveform of the driver at corner and slew."""
    edges = driven_edges(folder, netlist, corner, slew, thresholds)
    return input_edge.check_shape(declared(edges[True][2], edges[False][2]), "built waveform")


def survey(folder, netlist, corners, indices=range(len(characterise.SLEWS)), thresholds=Thresholds()):
    """Lines of a table: per corner and index slew, the loads found and each edge's tails, or why none."""
    lines = ["| corner | index slew (ns) | edge | load (fF) | slew reached (ps) | 1 % | 10 % | 90 % | 99 % |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for i in indices:
            index = characterise.SLEWS[i]
            try:
                edges = driven_edges(os.path.join(folder, corner.name, f"slew{i}"), netlist, corner,
                                     index * 1e-9, thresholds)
            except WaveformError as error:
                lines.append(f"| {corner.name} | {index:g} | both | {error} | | | | | |")
                continue
            for rising in (True, False):
                load, reached, shape = edges[rising]
                at = dict((s, t) for t, s in shape)
                lines.append(f"| {corner.name} | {index:g} | {'rise' if rising else 'fall'} | {load * 1e15:.2f} | "
                             f"{reached * 1e12:.2f} | {at[0.01]:.3f} | {at[0.1]:.3f} | {at[0.9]:.3f} | {at[0.99]:.3f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help=f"extracted netlist of {DRIVER} (signoff extract)")
    parser.add_argument("--out", help="TOML file for the [models] waveform")
    parser.add_argument("--survey", nargs="*", metavar="CORNER",
                        help="instead, tabulate the driver's edges at every index slew of these corners, "
                             "each NAME:PROCESS:VDD:TEMP")
    parser.add_argument("--run-dir", default="build/run/edge", help="ngspice folders below this")
    args = parser.parse_args(argv)
    try:
        if args.survey is not None:
            corners = [Corner(*characterise.parse_corner(text, "signoff/bulkrow.toml"), vbias=math.nan)
                       for text in args.survey or [f"{REFERENCE.name}:tt:1.2:25"]]
            print("\n".join(survey(args.run_dir, os.path.abspath(args.netlist), corners)))
            return 0
        if not args.out:
            parser.error("--out or --survey")
        shape = build(args.run_dir, os.path.abspath(args.netlist))
    except (WaveformError, CharError, MeasureError) as error:
        print(f"driver_edge: {error}", file=sys.stderr)
        return 1
    source = (f"{DRIVER} (extracted by signoff) at {REFERENCE.name}, its load set for a 20/80 slew of "
              f"{REFERENCE_SLEW * 1e9:g} ns; mean of its rising and falling output.")
    input_edge.write(args.out, shape, source)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
