"""The kit's KLayout LVS deck on one cell against its schematic, with the device kinds of both sides."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tap_ties  # noqa: E402

RUN_BASE = os.path.join(tap_ties.ROOT, "build", "deck_lvs")


def kinds(devices):
    """{model: count} of parsed device lines, m=N counted N times."""
    counts = {}
    for _element, name, _nets, model, params in devices:
        multiple = 1
        for param in params:
            key, _, value = param.partition("=")
            if key.lower() == "m":
                number = float(value)
                if number != int(number) or number < 1:
                    raise ValueError(f"{name}: {param} is not a whole number of at least 1")
                multiple = int(number)
        counts[model.lower()] = counts.get(model.lower(), 0) + multiple
    return counts


def read_devices(path, what):
    tap_ties.need_file(path, what)
    with open(path) as handle:
        try:
            return tap_ties.parse_netlist(handle.read())
        except ValueError as error:
            raise tap_ties.CheckError(f"{path}: {error}")


def check(gds, schematic):
    """(run folder, seconds, layout kinds, schematic kinds, match)."""
    try:
        schematic_kinds = kinds(read_devices(schematic, "schematic"))
    except ValueError as error:
        raise tap_ties.CheckError(f"{schematic}: {error}")
    run, stem, seconds = tap_ties.run_lvs(gds, schematic, RUN_BASE)
    devices, match = tap_ties.read_outputs(run, stem)
    try:
        layout_kinds = kinds(devices)
    except ValueError as error:
        raise tap_ties.CheckError(f"{run}: extracted netlist: {error}")
    return run, seconds, layout_kinds, schematic_kinds, match


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the kit's KLayout LVS deck (run_lvs.py under $PDK_ROOT, with $PYTHON_EXE) on GDS "
                    "against SCHEMATIC in a folder of its own under build/deck_lvs/. Prints the device "
                    "kinds that the deck extracted and those of the schematic, each as 'layout MODEL = N' "
                    "and 'schematic MODEL = N' (m=N counted N times), and 'match = yes|no' when the deck's "
                    "report and its log both say match. Exit 0 on a match, 1 on a mismatch, 2 when the "
                    "check cannot run (a missing input, kit or output, a crash, a line that does not parse).")
    parser.add_argument("gds", metavar="GDS")
    parser.add_argument("schematic", metavar="SCHEMATIC")
    args = parser.parse_args(argv)
    try:
        run, seconds, layout_kinds, schematic_kinds, match = check(args.gds, args.schematic)
    except tap_ties.CheckError as error:
        print(f"deck_lvs: cannot check: {error}", file=sys.stderr)
        return 2
    print(f"run_dir = {os.path.relpath(run, tap_ties.ROOT)}")
    print(f"lvs_s = {seconds:.1f}")
    for side, counts in (("layout", layout_kinds), ("schematic", schematic_kinds)):
        for model in sorted(counts):
            print(f"{side} {model} = {counts[model]}")
    print(f"match = {'yes' if match else 'no'}")
    if not match:
        print("deck_lvs: FAIL: the kit's deck finds layout and schematic different "
              "(see the run folder's .lvsdb and .log)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
