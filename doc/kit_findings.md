# Kit findings

This document collects the places where we found the kit's documents and its tools to
disagree, each with the runs that show it and what we write in our own netlists.

## The nmoscl_4 netlist line

The IHP SG13G2 process documentation, section 4.7.10, describes nmoscl_4, the grounded-gate
NMOS clamp with 24 fingers. It gives the model name nmoscl_4, but its netlist syntax is the
line

```
D1 VDD VSS nmoscl_2 m=1
```

which names nmoscl_2 and is the same line that section 4.7.9 gives for nmoscl_2. The kit's
LVS deck keeps the two clamps apart. Its ESD derivations (`esd_derivations.lvs` among the
deck's rule files) recognise nmoscl_4 by an `nmoscl_4` text label on Recog.esd over 24 gates,
and nmoscl_2 by its own label over 12 gates, and the comparison pairs devices by model.

### What we ran

We drew the kit's nmoscl_4 PCell with `layout/pcells.py` and compared it with two schematics.
Each is a `.subckt nmoscl_4 VDD VSS` that holds one D line, either the documented line as it
stands (`tests/cases/kit_findings/nmoscl4_documented.spice`) or the same line with the model
named nmoscl_4 (`tests/cases/kit_findings/nmoscl4_named.spice`).

The PCell writes VDD and VSS on the TEXT layer (63/0) over its two Metal3 pins (30/2). The deck
takes the names of Metal3 nets from Metal3.text (30/25), not from TEXT, which it reads for
device labels such as `nmoscl_4`, so the bare PCell has no pins. `measure/kit_nmoscl4_line.py` copies the two labels onto Metal3.text at the
same points, and the deck ran on that copy. The labels sit at (0.960, 19.110) um for VDD and
(1.295, -0.751) um for VSS.

| schematic | D line | layout kinds | schematic kinds | deck log | `deck_lvs.py` |
| --- | --- | --- | --- | --- | --- |
| `nmoscl4_documented.spice` | `D1 VDD VSS nmoscl_2 m=1` | nmoscl_4 = 1 | nmoscl_2 = 1 | ERROR : Netlists don't match | `match = no`, exit 1 |
| `nmoscl4_named.spice` | `D1 VDD VSS nmoscl_4 m=1` | nmoscl_4 = 1 | nmoscl_4 = 1 | Congratulations! Netlists match. | `match = yes`, exit 0 |

Both runs extracted the same netlist:

```
.SUBCKT nmoscl_4 VDD VSS
D$1 VSS VDD nmoscl_4 m=1
.ENDS nmoscl_4
```

The nets are in the other order than in the schematic, but they describe the same device. The
deck's reader takes the nodes of an nmoscl D line as C then A, and its writer puts A first. We
read both runs' `.lvsdb` reports with KLayout's `LayoutVsSchematic`, and both sides have C on
VDD and A on VSS. In the documented run the pins VDD and VSS are paired, but neither net and
neither device finds a partner, because the layout's nmoscl_4 has no nmoscl_2 to pair with. In
the named run every net, pin and device matches.

The bare PCell fails against either line. With `nmoscl4_named.spice` the deck extracted
`.SUBCKT nmoscl_4` without pins (its nets are `$2` and `$4`), and `deck_lvs.py` printed
nmoscl_4 = 1 on both sides and `match = no` (exit 1). The report's cross-reference matched, but
the deck compares in strict port mode (`flag_missing_ports`), and the schematic's VDD and VSS
have no labelled pin in the layout, so its log says the netlists don't match. A PCell used as a
top cell needs Metal3.text labels of its own, such as the VDD and VSS labels of `bu_clamp` on
its Metal3 buses.

### What to write

An nmoscl_4 in a schematic is written with its own model name and the nodes in the order of
section 4.7.9, VDD first:

```
D1 VDD VSS nmoscl_4 m=1
```

The line of section 4.7.10, taken as it stands, describes an nmoscl_2, so the kit's deck finds
it different from a layout that holds the nmoscl_4 PCell.

### Runs

The figures above come from these commands, run from the project root with the kit under
`$PDK_ROOT` and KLayout 0.30.8:

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pcells.py \
    -rd out=build/kit_findings/pcells -rd models=nmoscl_4
build/venv/bin/python measure/kit_nmoscl4_line.py build/kit_findings/pcells/nmoscl_4.gds \
    build/kit_findings/labelled/nmoscl_4.gds
build/venv/bin/python measure/deck_lvs.py build/kit_findings/labelled/nmoscl_4.gds \
    tests/cases/kit_findings/nmoscl4_documented.spice
build/venv/bin/python measure/deck_lvs.py build/kit_findings/labelled/nmoscl_4.gds \
    tests/cases/kit_findings/nmoscl4_named.spice
build/venv/bin/python measure/deck_lvs.py build/kit_findings/pcells/nmoscl_4.gds \
    tests/cases/kit_findings/nmoscl4_named.spice
```

Each `deck_lvs.py` run keeps the deck's folder under `build/deck_lvs/` and prints it as
`run_dir`. The extracted netlists and the verdict lines of the logs are kept in
`tests/fixtures/kit_findings/`, and `tests/test_kit_findings.py` reads them through the
project's parsers. It also draws the PCell afresh and reruns the deck for the first two
commands.
