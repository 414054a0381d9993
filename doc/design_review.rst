Design review
=============

The plan was reviewed before any cell was drawn (R0 to R10), again after a
routing probe of the first row cells (R11, R12) and once more on the changed
block flow (R13 to R17). A second reading of the plan found three more cases.
The second review, after the first usable release, measured what had landed and
read the plan for the remaining cells (R18 to R26), and R27 came from running our
characteriser on the kit's own cells. The third review measured the lanes bench on the
running clock and read the plan for the CML lanes (R28 to R33).
Each row gives the failing case, how severe it is, the fix or the reason there
is none, and what shows the fix holds. Where the part is not built yet, the
row names the ``signoff/pending`` row that keeps it open.

Severity is high where the fault would let a broken cell or block pass sign-off
or fail on silicon, medium where it would block a check or a figure without
hiding a fault, and low where it is a stated cost.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - R0
     - KLayout's stock SPICE reader refuses the kit's three-node ESD form
       (``'D' element must have two nodes``) and reads ``$[RR1]`` as a model
       name without a word.
     - High: a misread schematic is compared silently.
     - ``netlist/reader.py``, a reader delegate that takes the ESD form and
       refuses ``$`` parameters and bracketed models with file and line.
     - ``tests/test_reader.py``: each refused form fails with its file and
       line, the ESD form and every ``cells/*.spice`` read, and two cases
       pin the stock reader's behaviour. ``make`` runs the reader on every
       schematic.
   * - R1
     - 60 fF of added capacitance per ESD leg is unreachable: the junctions
       alone are 49 to 55 fF and the PCells' own pad metal adds about 28 fF.
     - Medium: a limit that can't be met, no hidden fault.
     - Limit set to 90 fF before drawing. The hand value is the model cards'
       junction C plus the bare PCells' metal C.
     - Rows esd_cadd_p/n are met at both CI corners and four temperatures
       (74.7 to 80.7 fF, ``reports/esd.md``). ``tests/test_esd_figures.py``
       compares them with ``char/esd_hand.py`` at 27 and 150 C within 10 %
       (77.1 against 79.7 fF at 27 C). The bare PCells' metal from Magic is
       27.9 fF per leg, and kpex gives 25.3 fF of wiring per pad in the cell.
   * - R2
     - A sweep miss had no legal place in the pending list, so the 90 % rule
       was really 100 %.
     - Medium: the sweep could never land.
     - ``make sweep`` runs the variant ``bulkrow-sweep``. Each miss is a
       ``bulkrow-sweep:spec:ROW/ITEM`` row and a line of ``reports/sweep.md``.
     - Open: ``brief:sweep:make_target``, ``brief:sweep:ninety_percent``.
   * - R3
     - A CML tail on a fixed VBIAS voltage moves 1.54 times over process and
       temperature, which leaves no window between swing and current.
     - High: the buffer would miss its swing or current at a corner.
     - VBIAS is the gate of a mirror whose master takes 100 uA. The ratio is
       stated in ``doc/template.md`` when bu_cmlbuf is drawn.
     - Open: ``brief:cell:bu_cmlbuf``, ``brief:cmlbuf:table``.
   * - R4
     - A decap hand value from a 10 by 10 um reference misses the edge terms
       (leakage ratio up to 1.84 against a 0.70 to 1.30 window).
     - Medium: the comparison would fail on a sound cell.
     - Hand densities from a reference device with the cell's own finger
       width and a 10 um length.
     - Open: ``brief:cell:bu_decap4``, ``brief:cell:bu_bdecap``.
   * - R5
     - The CI budget left out ``make``, and one hung deck would end CI with no
       verdict.
     - High: a run that can't finish does not land.
     - Budget split anew. Every deck is bounded by counts, never by a clock.
     - ``.ci/run`` prints the seconds of each stage and is timed on two cores
       for every issue (closing notes). ``benches/esd.sp`` runs one ``op`` and
       one ``ac`` point, and ``benches/esd_rx.sp`` a transient of fixed step
       and stop, both with itl limits. Later decks open with their benches,
       ``bulkrow:spec:*``.
   * - R6
     - Exchanging the two diode kinds inside one ESD leg gives the same
       devices in the three-pin form, so LVS stays clean.
     - Medium: a planted fault that can't fail.
     - The fault exchanges PADP's diodevdd_2kv with PADN's diodevss_2kv. The
       in-leg swap can't be caught in this form, and no check is claimed for
       it.
     - signoff's ``[[fault]]`` esd_kinds_exchanged fails lvs.
       ``tests/test_esdin_diff.py::test_a_swap_inside_one_leg_is_the_same_circuit``
       reads the in-leg swap as the same four devices, with the kit deck's
       terminal mapping.
   * - R7
     - The kit deck and kpex write ESD devices in the deck's terminal order
       (``D$1 VSS VDD PAD diodevdd_2kv``), not the model's.
     - High: PAD on VSS, or a forward-biased clamp body, in every simulation.
     - ``netlist/from_deck.py`` rewrites to the model order and refuses any
       line it does not know.
     - The kit deck writes ``D$4 VSS VDD PADP diodevdd_2kv m=1`` for our
       cell (fixture ``tests/fixtures/bu_esdin_diff_extracted.cir``), as found.
       kpex 0.6.12 writes ``X$4 VDD PADP VSS diodevdd_2kv m=1``, already in
       the model's order. ``make`` runs kpex's netlist through
       ``netlist/from_deck.py``, and ``tests/test_from_deck.py`` rewrites the
       deck's fixture to the schematic's connections and checks each kind,
       the clamps and the refusals. signoff's pex passes.
   * - R8
     - VBIAS at 0.69 to 0.99 um comes 0.125 um from a Via1 pad on pin
       track 3, against 0.21 um of Metal2 space.
     - High: every router via on that track is a DRC fault.
     - VBIAS centred at 0.72 um. ``template.PIN_TRACKS`` keeps the pin band
       where every kit Via1 kind holds the keep-out (tracks 4 to 7).
     - ``tests/test_template.py``: every band track with every Via1 kind of
       the kit's tech LEF, and the tracks next to the band failing.
       ``tests/test_cells.py``: every signal pin holds a whole Via1 pad on a
       band track.
   * - R9
     - VBIAS as an obstruction gives the block's straps nothing to land on.
     - High: VBIAS open in a row without a bdecap.
     - VBIAS is a rail pin (USE POWER, SHAPE ABUTMENT) of every row cell in
       every view.
     - Row cells: signoff lef and lvs, and ``tests/test_cells.py`` (the
       rail edge to edge in each GDS). Block: the VBIAS check finds all 155
       instance pins joined to the block pin (``reports/block.md``).
   * - R10
     - bu_bdecap and bu_ant listed no rails among their ports.
     - Medium: signoff's lef check fails either way.
     - Every row cell has the ports VBIAS, VDD and VSS.
     - The eight row cells drawn: signoff lvs port order. bu_bdecap and
       bu_ant: open, ``brief:cell:bu_bdecap``, ``brief:cell:bu_ant``.
   * - R11
     - pdngen can't strap VBIAS (PDN-0112, PDN-0213), so the block routes
       clean with VBIAS open (PSM-0069).
     - High: an open bias net passes DRC.
     - The block script draws the VBIAS grid with odb and runs
       ``check_power_grid -net VBIAS``.
     - ``make block``: two Metal4 straps and 22 stacks, ``check_power_grid``
       finds VDD, VSS and VBIAS connected, and ``block/vbias_check.py`` finds
       0 opens and 0 shorts before and after detailed routing
       (``reports/block.md``).
   * - R12
     - The VBIAS rail takes most of Metal2 from the router (global-route
       capacity 120 against 555 without it).
     - Low: a stated cost. The probe routed clean up to 77 % utilisation.
     - None needed. The routed block reports its overflow and detailed-route
       iterations at its utilisation.
     - ``reports/block.md``: 65.1 % of the row sites used, no global-route
       overflow on any layer (Metal2 has 132 resources), and detailed
       routing ends clean after 6 iterations.
   * - R13
     - bu_cmlbuf's VBIAS pin sits on no row, so the row grid never reaches it.
     - High: the CML tail gate floats.
     - The script reaches every VBIAS pin off the rows with its own strap or
       stub, and gives the block a VBIAS pin.
     - The block pin VBIAS exists. A pin off the rows would show as an open
       in the VBIAS check, but none exists until bu_cmlbuf is drawn. Open:
       ``brief:cell:bu_cmlbuf``, ``brief:block:every_cell``.
   * - R14
     - Rows cut by bu_esdin_diff lose their strap, and stacks at fixed x land
       on the diodes' pad metal.
     - High: opens and shorts that neither DRT nor ``check_power_grid`` sees.
     - The script walks row segments and puts a stack only on a VBIAS pin
       shape.
     - signoff's faults vbias_drop_stack (an open) and vbias_stack_in_macro
       (a stack inside bu_esdin_diff) are both caught by the VBIAS check.
       ``tests/test_vbias_grid.py`` exercises a segment with no strap on a
       floorplan of its own, because rx_input does not need one.
   * - R15
     - VBIAS straps can overlap pdngen's TopMetal via stacks.
     - High: a VBIAS short to VDD or VSS that no tool reports.
     - Strap x midway between TopMetal1 straps. The VBIAS check queries every
       VBIAS box against every other net's special wires.
     - ``tests/test_vbias_check.py``: a strap one grid step too near a power
       stack is a short, and space at the rule passes. The straps of
       rx_input lie midway by construction.
   * - R16
     - Routed LVS can't show VBIAS connected, because no device of a row cell
       sits on it.
     - High: an open or shorted VBIAS passes LVS.
     - The VBIAS check gates the build. The block's VBIAS pin and one
       bu_bdecap in every row segment make VBIAS visible to LVS.
     - The VBIAS check gates ``make block`` and the block has its VBIAS pin.
       Open: ``brief:cell:bu_bdecap`` (no bu_bdecap in the segments yet).
   * - R17
     - The plan had two orders for the VBIAS grid, and the probe used a third.
     - Medium: global route and antenna repair blind to the straps.
     - One order: grid before placement, ``global_connect`` again after
       fillers and after bu_ant is inserted.
     - ``block/flow.tcl`` draws the grid after pdngen and before placement,
       and runs ``global_connect`` again after the fillers. Open:
       ``brief:block:repair_antennas`` (bu_ant and its insertion).
   * - Case 1
     - PADP and PADN reach bu_esdin_diff through ordinary 0.2 um routing, which
       a 2 kV HBM strike (1.33 A) opens before the diodes clamp.
     - High: the input fails on its first ESD event.
     - The discharge path, cell pins and vias included, is sized for 1.33 A.
       The block draws the pad nets as wide fixed routes and measures their
       least width.
     - ``doc/block.md`` states the rule, measured on the kit's
       sg13g2_IOPadIn (0.529 A per um on Metal2 to Metal5, 342 cuts per via
       array). ``block/pad_check.py`` finds every strike path of the routed
       block within it, and fault pad_route_narrow (a pad route one grid step
       too narrow) is caught. Our own wiring in bu_esdin_diff meets the rule.
       The kit PCells' own Via1 (72 and 144 cuts) do not: a listed miss in
       ``tests/test_pad_rule.py``, open under ``brief:cell:bu_esdin_diff``.
   * - Case 2
     - ``make release`` read the pending list without running the sweep, so
       a miss made after the last sweep could be released.
     - High: a release with an unmet figure.
     - ``release`` depends on ``sweep`` in the Makefile and refuses on any
       miss.
     - The Makefile rule. The sweep itself is open:
       ``brief:sweep:make_target``.
   * - Case 3
     - bu_cmlbuf's input common mode was not stated. From the pads it is
       0.6 V, where an NMOS pair leaves its tail about 0.1 V.
     - Medium: the buffer would be judged at one common mode only.
     - The datasheet states the range (0.6 to 1.05 V) and the least swing.
       Every ``cml_*`` bench runs at both ends.
     - Open: ``brief:cell:bu_cmlbuf``, ``brief:cmlbuf:table``.
   * - R18
     - Nothing bounded CLK_RX to CLK[7:0]. Lane delay, skew and duty-cycle
       distortion were reported by no check, and the pad paths' hold check
       (``set_min_delay 0``) has the path's own delay as its slack.
     - High: a slow or distorted lane would pass.
     - ``block/rx_input.sdc`` bounds the latency at 400 ps. Skew and
       distortion are own figures with limits in ``signoff/bulkrow.toml``
       (rows lane_skew_rise, lane_skew_fall, lane_dcd_max, lane_dcd_min),
       computed from OpenSTA by ``block/lanes.py``, which gates ``make
       block`` at all four corners. The lanes bench
       (``benches/lanes.sp``) measures the same figures on the extracted
       cells and the routed tree, and ``reports/block.md`` lists every timing
       check and whether it can fail.
     - ``tests/test_lanes.py`` (limits, both orders, each limit just passed,
       OpenSTA against the bench at both CI corners). Faults lane_slow (the
       bench's skew row) and lane_slow_sta (``block/lanes.py``) add a stage to
       lane 7 and are caught. The bench also found that the lanes do not
       carry the 5 GHz clock at all. Open: ``bulkrow:spec:lane_swing``.
   * - R19
     - After ``make`` alone, ``signoff run`` failed: no routed database, and
       both block-LVS faults failed without their patch.
     - Medium: the verdict depended on the command that built.
     - ``make`` builds the routed block, its STA at four corners and the
       lanes' subcircuit.
     - ``.ci/run`` runs ``signoff run`` right after ``make`` on the clean
       clone and requires the same last line from ``make test``.
   * - R20
     - The kit PCells' own Via1 under the pad terminal (72 cuts) fall short of
       the strike rule (342).
     - High: the cell can't be released while it stands.
     - Our top cell adds Via1 on the PCells' Metal1 and Metal2 overlap. The
       rule is never narrowed.
     - Partly done. ``layout/esdcells.py`` adds 45 Via1 under each supply
       terminal (144 to 189), counted by ``block/esd_rule.py --cell`` and
       ``tests/test_pad_rule.py::test_cell_terminal_via1_counts``. The pad
       terminals have no room, because the PCell's 3 by 8 arrays fill their
       overlap with the diode's Metal1, and the whole anode stripe would hold
       at most 276 cuts. The 4 kV PCells carry 144 and 216. The rule can't
       be met at m=1. Open: the spec rows ``esd_strike_pad_via1`` and
       ``esd_strike_supply_via1`` (bench ``esd_strike``, pending
       ``bulkrow:spec:esd_strike_*``) and the listed misses
       ``test_cell_terminal_via1_meets_the_rule`` and
       ``test_pcell_terminal_via1_meets_the_rule``.
   * - R21
     - The block LVS built its netlist from ``rx_input.v`` and its own DEF
       reader, so an instance that the flow inserts with a signal pin was "not
       in the Verilog", and a macro off the rows had no known wells.
     - High: the only working block LVS would stop once bu_ant or bu_cmlbuf
       lands.
     - ``block/lvs_odb.py`` writes the netlist from the routed database with
       ``write_cdl`` (``cells/`` as masters) and reads rows and ports
       through odb. A macro keeps the body ties of its own schematic.
       ``block/hand_sum.py`` reads Liberty through liberty-parser and takes
       cells from the SPEF. ``block/report.py`` takes the die from the
       routed database through ``block/die_area.py``, the last hand DEF
       read. Every database opener goes through ``block/odb_shapes.py``.
     - ``tests/test_odb_open.py``: each opener refuses a database without a
       chip, a block without database units and a file name that is not
       UTF-8, with exit 2 and its own message.
       ``tests/test_block_lvs.py``: a dantenna cell placed in a copy of the
       routed database is carried and matched, and the faults
       block_lvs_rx_swapped (now a pad-route fault) and
       block_lvs_esd_diode_dropped and the tap without ntap1 are caught.
   * - R22
     - bu_ant and the decaps would never reach the block: it has no antenna
       violation, and the filler step fills greedily by width.
     - Medium: the cells would be drawn but never used.
     - A net that violates for a physical reason in a stated floorplan, one
       bu_bdecap per segment and bu_decap4 by its own step.
     - Open: ``brief:cell:bu_ant``, ``brief:block:repair_antennas``,
       ``brief:cell:bu_decap4``, ``brief:cell:bu_bdecap``.
   * - R23
     - An NMOS pair on an NMOS tail can't take a 0.6 V input common mode at
       ss 1.08 V and -40 C (119 uA against 702 uA at 1.05 V).
     - High: the buffer would miss swing or current at one end.
     - Topology settled by a schematic probe at both ends before drawing,
       the input capacitance budget stated first.
     - Open: ``brief:cell:bu_cmlbuf``, ``brief:cmlbuf:table``.
   * - R24
     - The block was never timed at -40 C or 150 C.
     - Medium: the input path's closure was shown at two corners of four.
     - ``block/sta.tcl`` takes its list of Liberty files, and ``make
       block`` times the block with the sweep's Liberty too. The lane
       figures are rows of the lanes bench, so the sweep will judge them.
     - ``reports/block.md``: pad paths 3.98 to 4.31 ps against 5 ps and the
       lane figures at all four corners. Open: ``brief:sweep:make_target``.
   * - R25
     - A release can never be cut while nmoscl_2 leaks 75 uA at ff 1.32 V and
       150 C against the locked 50 uA.
     - Medium: the release gate would stay shut for a kit fact.
     - The release gate stays. A row that no design with the kit's device can
       meet gets signoff's ``out_of_reach`` records, added by the
       specification's owner.
     - bu_clamp is drawn (``doc/clamp.md``). At the CI corners it leaks at
       most 28.2 uA (typ_1p20V_27C at 150 C, bench ``clamp``). The bare
       nmoscl_2 deck of ``tests/cases/clamp/`` gives 75.2 uA at ff, 1.32 V
       and 150 C, run by hand, which the sweep will judge. Open:
       ``brief:sweep:make_target``, ``brief:sweep:ninety_percent``.
   * - R26
     - The hand check of the slowest lane picked the latest absolute arrival,
       which holds the falling edge's 100 ps offset, so it checked the fall
       path (379.1 ps) while the rise path was slower (380.6 ps).
     - Low: a weaker check of a correct figure.
     - ``block/hand_sum.py`` picks by delay from the path's own launch edge.
     - ``tests/test_pad_hand_sum.py``: unequal paths in both orders, a pair
       whose arrival and delay disagree, and a tie. ``tests/test_block.py``
       finds the pick the longest path at all four corners.
   * - R27
     - The Liberty was optimistic against the kit's own method: on the kit's
       sg13g2_inv_1 and sg13g2_buf_2, with a straight ramp on the input, our
       characteriser's delays came out a median 2 to 5 % below the kit's
       Liberty and down to 0.82 of it where the input slew meets the output
       transition, while the kit drove every input with a buf_1.
     - High: the chip team closes the input path on these tables.
     - Every input edge is a kit sg13g2_buf_1's output, its load set so that
       its 20/80 slew is the index, normalised once and declared to signoff
       as ``[models] waveform`` (``char/driver_edge.py``,
       ``signoff/waveform.toml``). The block's clock tree was rebalanced,
       because the slower tables put its lane latency past 400 ps in
       OpenSTA (doc/characterisation.md).
     - ``reports/kit_liberty.md``: every median of the kit cells' delay and
       transition tables within 3 % (0.978 to 1.015, against 0.951 to 0.993
       with the ramp). signoff's arcs check with the declared waveform.
       ``tests/test_driver_edge.py``. sg13g2_buf_2's pin capacitance misses
       its 15 % (open: ``brief:kit:comparison``).
   * - R28
     - CMOS stages can't carry the 5 GHz clock at the slow corners. On the
       running clock the lanes swing 0.02 % of VDD at slow_1p08V_125C. At
       ss 1.08 V an lv inverter takes 100 to 110 ps at a fan-out of four
       against the 100 ps half period, and every sized CMOS tree of 4 to 10
       stages lost the clock at both slow corners in the review's probe.
     - High: the lanes would deliver no clock at the slow corners.
     - The clock stays in CML from the pads to the lanes: bu_cmlbuf as the
       first stage and a fan-out tree of bu_cmlbuf to differential lane
       outputs, with the lane timing limits kept. bu_inv1 and bu_buf2 stay
       spare gates.
     - Open: ``bulkrow:spec:lane_swing`` (the lanes bench on the CMOS tree,
       ``doc/block.md``), ``brief:cell:bu_cmlbuf``.
   * - R29
     - A bu_cmlbuf sized for its own table alone does not carry a tree of
       itself: the swing falls below 300 mV at the fan-out-4 stage at ss
       125 C, because each stage's output net carries about 80 fF and the
       tail loses headroom inside the tree.
     - High: a cell that meets its rows would still lose the clock in the
       block.
     - An own row for the cell, stated before layout: at least 300 mV on
       the running clock when driven by a bu_cmlbuf and loaded by the tree's
       fan-out, at every corner. Fan-out, pair and tail ratio come from a
       chain probe, with a second drive where one cell can't meet both.
     - Open: ``brief:cell:bu_cmlbuf``, ``brief:cmlbuf:table``.
   * - R30
     - Lane distortion can't fail in a symmetric bench. Without mismatch the
       crossing distortion is below 0.01 ps, while the kit's mismatch gives
       4 to 5 ps per lane stage for a 10 by 0.13 um pair.
     - High: a distortion past 5 ps would pass.
     - Distortion and skew are judged with mismatch (signoff ``samples`` on
       the kit's mismatch sections), and the pair is sized for it.
     - Open: ``bulkrow:spec:cml_*``, ``brief:cell:bu_cmlbuf``.
   * - R31
     - OpenSTA's single-ended CML edges contradict the bench's crossings:
       rise and fall of one output differ by about 9 ps while the crossings
       agree within 0.01 ps, and ``block/lanes.py`` would stop ``make
       block`` on a correct tree.
     - Medium: a correct tree would be refused.
     - A CML lane's delay is the mean of opposite single-ended edges, with a
       stated tolerance against the crossing. The Liberty stays
       single-ended.
     - Open: ``brief:cell:bu_cmlbuf`` (the CML lanes come after it).
   * - R32
     - Resistor corners are never simulated. Every run loads the typical
       resistors, while rppd moves 10 % and rhigh 25 % over res_bcs and
       res_wcs, and a CML swing is I times R.
     - High: a swing that passes at the typical resistor would fail at
       res_bcs.
     - The cml and lanes benches also run at ss 125 C with res_bcs and
       res_wcs, in a configuration beside CI's, and the design keeps its
       swing margin for it.
     - Open: ``brief:cmlbuf:table``, ``brief:sweep:make_target``.
   * - R33
     - The lanes skip ss 1.08 V at -40 C, where the tails have least
       headroom.
     - Medium: the corner most likely to lose swing is never run.
     - The lane rows run at -40, 27, 125 and 150 C, with the first stage
       driven at the pads' common mode and least swing.
     - Open: ``bulkrow:spec:lane_swing``, ``brief:sweep:make_target``.
   * - R34
     - The Verilog models' specify delays were typed from an older Liberty,
       bu_buf2's at twice the stated load.
     - Low: timed gate-level simulation only.
     - ``verilog/write_models.py`` writes them from the typical Liberty.
     - ``tests/test_verilog_timing.py``
   * - R35
     - The documents had the CMOS lanes fail only at the slow corners, with
       their nominal skew and distortion within limits.
     - Low: documents only.
     - ``doc/block.md`` adds tt 1.08 V 125 C, the running clock's distortion
       and mismatch.
     - Open: ``bulkrow:spec:lane_swing``.
