"""The die of a block database, for block/report.py."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import odb_shapes  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="openroad -python -exit block/die_area.py",
        description="Prints the die of a block database as 'die: X1 Y1 X2 Y2 um'. "
                    "Exits 2 when it cannot read the database or the block has no die.")
    parser.add_argument("odb", help="the block's .odb")
    args = parser.parse_args(argv)
    try:
        _, block = odb_shapes.open_block(args.odb)
    except ValueError as error:
        print(f"die area: {error}", file=sys.stderr)
        return 2
    die = block.getDieArea()
    if die.dx() <= 0 or die.dy() <= 0:
        print(f"die area: {args.odb} holds a block without a die", file=sys.stderr)
        return 2
    dbu = block.getDbUnitsPerMicron()
    print(f"die: {die.xMin() / dbu:.4f} {die.yMin() / dbu:.4f} {die.xMax() / dbu:.4f} {die.yMax() / dbu:.4f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
