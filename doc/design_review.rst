Design review findings
======================

Findings L1 to L5 and O1 to O5 come from the plan's design review (*Design review of the plan*,
sections "Limits, errors and mode changes" and "Ordinary operation"). It was made by reviewers
who had no part in the plan. Cases C1 to C4 come from a second review of the plan and the
specification, made by reading alone. Nothing was simulated for them, and they carry no severity.
Findings B1 to B5 come from the budgets review of the plan (*Design review of the plan*, section
"Budgets"), held after the first cells had landed; its slow-corner latch figures are estimates.
Findings B6 to B9 come from the review of the latch's data reference (*Design review of the plan*,
section "Data reference of the latch"), which ran the bench on the extracted netlists in three
driver arrangements and checked one figure with a second measurement. B10 came from timing that bench from the D pin.
Findings D1 to D9 come from the review of the latch's first layout, which carried dck and dclkb
between its rows on Metal2 over the VDD rail; that reviewer had no part in the layout, ran
signoff's drawn checks, the latch bench on the extracted netlist and an OpenROAD probe of twelve
latches with the installed ihp-sg13g2 power grid, and did not run the block flow. A second
reviewer re-ran that probe on the twenty-site layout, as D1 and D3 record; transistor-level LVS of
the probe block was not run. Track use beyond D2 has had no review. Findings E1 to E5 come from the review of the plan's change for the latch's re-design, the noise report and the flop comparison, made by one reviewer who had no part in the plan (*Design review of the plan*, section "The latch's re-design and the reports that follow"). A row whose test belongs to a later part stands as an open item in
the project's pending list under the key shown.

.. list-table::
   :header-rows: 1
   :widths: 16 8 34 24 18

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1. A latch driving a latch captures twice
     - high
     - In the sketch the hold (300 to 475 ps) is longer than CLK->Q (245 to 360 ps). In a shift
       register of two hvdptpl_x1 with no cell between them, the second latch's pulse is still
       open when the first latch's Q changes, so data moves two stages on one clock edge.
     - Hold is repaired at both corners with hvinv_x1 pairs until hvbuf_x2 exists. The min-path
       report on the routed block fails on any negative hold slack (*SWALE architecture*, The
       block).
     - ``tests/crosscheck/test_two_latch.py`` runs two extracted hvdptpl_x1 as a shift register,
       driven as the block drives them, over ten clock edges at both corners. With an hvinv_x1
       pair between Q1 and D2 the chain moves one stage per edge with latch 2's clock 0 and
       50 ps late, and a helper's sweep found the first double capture at 145 ps (typical) and
       220 ps (slow). With Q1 wired straight to D2 it captures twice from 15 ps (typical) and
       40 ps (slow) of skew, which the test asserts at 80 ps. At zero skew the direct chain does
       not capture twice, because the Liberty hold is taken at a 10% growth of CLK->Q and is
       longer than the time after which data stops reaching the latch; the test keeps that case
       as a strict expected failure. ``make block-sta`` fails on any negative hold slack at
       either corner, and ``tests/test_block_hold.py`` runs it on a register fed directly by
       another (``tests/cases/block/shift2.v``): it fails without padding and passes once the
       synthesis step has padded it.
   * - L2. Liberty setup taken at the capture cliff
     - high
     - Data placed at the offset where capture just fails gives a CLK->Q about 90% longer than
       the table value, so a path that meets setup by the table fails in the block.
     - The Liberty setup and hold are the offsets at which CLK->Q has grown by 10% over its
       settled value (*SWALE architecture*, Characterisation).
     - ``swale.dptpl.latch.search_entry``, run by ``make lib``. ``tests/test_latch_char.py``
       searches synthetic push-out curves with a negative setup, a positive setup, a hold, and no
       10% point inside the window, which stops the search. signoff's arcs check runs the latch
       at each setup and hold and 10% of CLK->Q short of it, at both corners.
   * - L3. A pulse chain cut to one inverter passes the D-Q rows
     - high
     - With one delay inverter the pulse is narrower, yet the least D-Q delay (about 212 ps) and
       the setup (about -75 ps) met the earlier bounds at the typical corner.
     - The setup bound is -100 ps, and the ``capture`` row requires data arriving 100 ps after
       the clock edge to be captured at every corner. The fault entry names ``spec:capture``.
     - The fault ``dptpl_pulse_chain_one_inverter`` in ``signoff/swale.toml`` must fail
       ``spec:capture``. While the latch has no layout, signoff judges the row on the schematic
       (``capture/schematic``), and the fault is caught there. The schematic crosscheck
       ``test_pulse_chain_cut_to_one_inverter_misses_late_data`` runs the bench with the patch at
       both corners and reads ``capture_late = 0``.
   * - L4. The setup figure jumps on a flat D-Q curve
     - medium
     - The D-Q delay changes by less than 1% over about 100 ps of offset, so the offset of the
       bare minimum moves with the sweep step.
     - ``setup_ps`` is taken at the earliest offset within 2% of the least D-Q delay,
       interpolated between sweep points, and the width of that range is reported.
     - ``tests/test_dptpl.py`` holds the rule on synthetic curves (flat plateau, a least point
       that moves with the step, a curve with no least value inside it, which must fail). The
       crosscheck ``test_setup_agrees_at_10_and_5_ps_steps`` sweeps the schematic at 10 ps and
       across the plateau only at 5 ps, and ``test_setup_steps_after_extraction`` does the same on
       the extracted netlist. At both corners the two setups agree within 0.2 ps (*hvdptpl_x1
       sizing and layout study*, Setup and the sweep step).
   * - L5. The row leaves little device width
     - medium
     - At 3.78 um, NW.c1, NW.d1 (0.62 um inside ThickGateOx) and the tap rows leave about 1.4 um
       of Wn + Wp per column. The sketch's 3.0 um output pMOS needs several fingers, and the
       latch may miss its 58.06 um2 area goal.
     - The template reader prints the width of each band, and the sizing study gives the finger
       count of every device.
     - ``tests/test_template.py`` covers the band widths (0.60 um nMOS and 0.78 um pMOS, 1.38 um
       a column) and the rejection of a CDL finger wider than its band. The sizing study gives
       the finger count of every device of hvdptpl_x1 (18 nMOS and 15 pMOS fingers). The layout
       measures 72.576 um2 on twenty sites against 58.0608 um2, an open item of signoff's goals
       check (``swale:goals:hvdptpl_x1.area_um2``), and the study gives the reason.
   * - O1. Two cells are too few for ABC
     - high
     - With only hvinv_x1 and hvaoi21_x1 in the Liberty, ABC stops with "Library with only 2 cell
       classes cannot be used" and the block never reaches placement. The design review
       reproduced this with the kit's Liberty narrowed to sg13g2_inv_1 and sg13g2_a21oi_1.
     - While the library is this small, logic is mapped with ``abc -g AOI3`` onto ``$_AOI3_`` and
       ``$_NOT_``, and a techmap turns them into hvaoi21_x1 and hvinv_x1. An AOI3 with A1 and A2
       joined is a NOR2, so no tie cell is needed.
     - ``abc -g AOI3`` alone stops in the installed Yosys with the assertion
       ``Nf_ManCutMatch: pDp->D < SCL_INFINITY || pDn->D < SCL_INFINITY`` on any two-input
       function, because its gate list then has no two-input gate. The block maps with
       ``abc -g AOI3,NOR``, and ``flow/scripts/map_cells.v`` turns ``$_NOR_`` into hvaoi21_x1
       with A1 and A2 joined, so the netlist still holds hvaoi21_x1 and hvinv_x1 alone.
       ``swale.block.synth`` fails on any Yosys error, unmapped cell, missing pin or constant
       (``tests/test_block_netlist.py``), and ``make block`` synthesises spi_regs onto the three
       cells.
   * - O2. Hold repair, port buffering and clock-tree synthesis need a buffer
     - high
     - ``repair_timing -hold`` stops with RSZ-0022 ("no buffers found") when the library has no
       buffer, and TritonCTS and ``buffer_ports`` need one as well. The central cells contain no
       buffer.
     - Until hvbuf_x2 is drawn, the clock tree is a tree of hvinv_x1 and hold is padded with
       hvinv_x1 pairs, both inserted by the project's synthesis step and sized from the slow
       corner. No flow step that needs a buffer is run, and the block's flow notes give the steps
       left out and the reason.
     - ``swale.block synth`` builds the inverter clock tree (fanouts from the slow corner) and pads
       hold with hvinv_x1 pairs. Hold is tighter at typical than at slow (typical hold 366 to
       400 ps against CLK->Q 355 to 373 ps), so the padding is sized at both corners.
       ``swale.block flow`` fails when any flow log holds RSZ-0022, and ``flow/README.md`` lists
       the steps left out. ``make block-sta`` passes at both corners on spi_regs.
   * - O3. SYMMETRY Y wastes half the double-height rows
     - high
     - Mirrored about X the latch still has VSS, VDD and VSS on its rails, and OpenROAD alternates
       the double-height rows between R0 and MX. In the design review's trial, 16 cells of
       7.68 x 7.56 um in four rows left 9 unplaced (DPL-0036) with SYMMETRY Y, and all 16 were
       placed with SYMMETRY X Y.
     - The latch's LEF declares SYMMETRY X Y, and the MX latch is part of the abutment set.
     - The LEF writer ``swale.lef`` writes SYMMETRY X Y on every macro. signoff's abutment check
       passes on the latch beside itself and the other drawn cells in every flip
       (``swale:abutment:rows_7.56um``). The routed block places its 96 latches in R0, MX, MY and
       R180 on 21 double-height rows, clean in signoff's routed DRC and LVS.
       ``tests/test_block_fill.py``: ``test_latches_fill_every_double_height_row`` stacks eight
       latches at the corner of a core of exactly four double-height rows, and detailed placement
       puts two in each row, R0 and MX rows alike, with no gap left.
   * - O4. D and DB are driven by ideal sources
     - medium
     - When the pulse opens, node B (about 11 fF) shares charge with the DB net (about 3 fF) and
       lifts it to about 2.6 V. An hvinv_x1 needs about 145 ps to pull both back, against about
       30 ps for an ideal ramp, so setup is optimistic by about 115 ps and the D capacitance seen
       by STA leaves out node B.
     - The bench and the characteriser drive D and DB through hvinv_x1, and the D and DB
       capacitance is taken with the pass device on. C2 extends this to the D driver.
     - ``benches/dptpl.sp`` drives D through an hvinv_x1 and DB from D through a second one, as
       the block maps each latch (B6), and measures the pin capacitance with the pass device on,
       each pin and sense apart. The crosscheck
       ``test_drivers_against_ideal_sources_at_the_slow_corner`` sweeps the schematic both ways,
       and the sizing study states the difference (section Drivers against ideal sources).
   * - O5. The pulse shrinks on a slow clock edge
     - medium
     - The NAND sees CLK cross its threshold later than the first delay inverter does, and the
       pulse loses about a tenth of the clock's full transition time. An unbuffered clock net of
       about 80 latches (about 0.55 pF) driven by hvinv_x4 has a 20 to 80% slew near 0.9 ns,
       which costs about 150 ps of pulse, and data arriving 100 ps after the edge is then missed.
     - CLK has a ``max_transition`` at the largest slew at which ``capture_late`` still holds,
       and block STA checks the clock slew at every latch against it. C4 sets the corner.
     - The crosscheck ``test_capture_against_clock_slew`` sweeps CLK from 0.03 to 2.56 ns at
       both corners on the schematic, and ``test_capture_against_clock_slew_after_extraction`` on
       the extracted netlist. Capture holds up to 1.28 ns at both corners on the schematic with
       the wiring estimate, and up to 0.32 ns at typical and 0.64 ns at slow after extraction
       (*hvdptpl_x1 sizing and layout study*, Clock transition). ``make lib`` now bisects the
       limit on the extracted netlist in the block's arrangement and writes it as CLK's
       ``max_transition`` (C4).
   * - C1. Liberty setup leaves out the CLK->Q growth it allows
     - not rated
     - At the typical corner of the sketch (settled CLK->Q 330 ps, least D-Q 202 ps, last capture
       at +250 ps), CLK->Q reaches 363 ps at an offset of +161 ps. The Liberty setup is then
       -161 ps, and because STA launches at 330 ps a zero-slack path takes T - 169 ps. A toggling
       latch whose path returns to its own D first sees data at +161 ps, so Q moves at 363 ps
       instead of 330 ps and the next data arrives at +194 ps. Arrivals then step to +227 ps and
       +260 ps, past the last capture, while STA reports zero slack and every specification row
       passes. A pipeline of such paths fails in the same way.
     - The Liberty setup must include the CLK->Q growth at the 10% point (here -161 + 33 =
       -128 ps), so that a path at zero slack does not arrive later on each cycle. The CLK->Q
       tables stay at their settled values, which the hold checks need.
     - ``swale.dptpl.latch.liberty_setup`` adds 10% of the settled CLK->Q (the larger output) to
       minus the offset, and ``test_negative_setup_found_after_the_clock_edge`` checks the sum.
       ``tests/crosscheck/test_latch_constraints.py`` derives the same figure from the bench's
       own offset sweep with ideal drivers at the typical corner.
   * - C2. The block drives D from logic, the bench from hvinv_x1
     - not rated
     - The latch is benched and characterised with hvinv_x1 on D, but the block places hvinv_x1
       only on DB and drives D from logic, often hvaoi21_x1. When a latch holding 1 is written
       with a 0 from the A1/A2 series nMOS, node A discharges through the pass device and two
       series devices against the cross-coupled pMOS, where the bench had one device. D is also
       lifted, which disturbs the inverter that makes DB. The write is slower and may not finish
       within the pulse. CLK->Q has no index for the D driver, so STA cannot see this, and the
       latch rows still pass.
     - The latch must be characterised and benched with the D driver the block uses. The plan
       was changed after B6 and B7: the block makes DB from D with one hvinv_x1 kept from
       optimisation, and D comes from logic.
     - The block now drives every latch's D from an hvinv_x1, so the bench's arrangement is the
       block's. D's ``max_transition`` of 0.32 ns makes the synthesis step's fanout trees put an
       hvinv_x1 pair after any gate that would drive D, and ``swale.block.synth.check_data_drivers``
       refuses a netlist in which a latch's D comes from anything but hvinv_x1 or an input port,
       which the SDC drives with hvinv_x1 (``tests/test_block_drivers.py``). In spi_regs 92
       latches take D from hvinv_x1 and 4 from input ports. No bench case with hvaoi21_x1 on D
       was run.
   * - C3. Min-path timing uses the slowest gate delays
     - not rated
     - Every Liberty delay is the slowest over the side-input states, and ``make block-sta`` uses
       the same tables for minimum paths. On a path from a latch through hvaoi21_x1 (B1 to Y
       rising) to a latch, the pull-up is about 2R with one of A1 and A2 low and about 1.5R with
       both low, roughly 25% faster. At typical, with CLK->Q 330 ps, hold 250 ps, skew 180 ps and
       a table gate delay of 100 ps, the reported hold slack is 0 ps. With both A inputs low the
       gate takes about 75 ps, the true slack is -25 ps, and new data passes two latches on one
       edge. The two-latch testbench does not cover this path.
     - Min-path timing must use the least delay over the side-input states, including A1 and A2
       switching together. A separate Liberty per corner holds these delays, and OpenSTA reads
       it for minimum paths.
     - ``make lib`` writes ``swale_hv_<corner>_min.lib``, in which every delay and output
       transition is the least over the side-input states and, for A1 and A2 of hvaoi21_x1, also
       over both inputs switching together; constraints, capacitances, power and the latch are
       the main Liberty's. ``tests/test_min_liberty.py`` checks the picking, and
       ``tests/crosscheck/test_min_liberty.py`` simulates the three B1 states and the joined
       inputs at typical on the extracted cell with a deck of its own. OpenSTA already takes the
       least B1 state from the main Liberty's conditional arcs, so the open case was the joined
       inputs (A2 alone 502 ps, joined 385 ps, at 0.08 ns and 25 fF, from the helper's run).
       ``make block-sta`` reads the file with ``read_liberty -min``.
   * - C4. CLK max_transition is set at the slow corner only
     - not rated
     - The limit is the largest clock slew at which data at +100 ps is still captured at the slow
       corner. With the pulse losing a tenth of the full transition time, the margin beyond
       +100 ps is 150 ps at typical (last capture +250 ps) and over 220 ps at slow (last capture
       above +320 ps). Typical fails at edges of about 1.5 ns while slow still captures at
       2.2 ns, so a 2 ns clock edge meets the published limit and the latch misses data at
       typical. The capture row does not sweep clock slew.
     - CLK ``max_transition`` must be found at every corner, and the smallest value is written
       into the Liberty of every corner.
     - The sweep of capture against clock slew runs at both corners on the schematic and on the
       extracted netlist. After extraction the typical corner gives the smaller limit, as C4
       expects (0.32 ns against 0.64 ns at slow). On the schematic both corners reach 1.28 ns on
       the Liberty's coarse grid. ``make lib`` now bisects the limit at every corner in the
       block's arrangement (605.5 ps at typical, 857.0 ps at slow, ``make lib`` of 2026-12-23)
       and writes the least into both Liberty files; ``test_log_search_of_a_slew_limit`` covers
       the search.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 16 8 34 24 18

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1. Area goals a hair under a whole number of sites
     - high
     - Six goals were written rounded down to 0.01 um2, and four of them bind. hvfill measured
       1.8144 um2 for one site against 1.81 and could never pass. Counting contacted gates
       (0.51 + 0.83 n um an nMOS strip, 0.51 + 0.78 n um a pMOS strip), hvnand2_x1 and hvnor2_x1
       need five sites, and the latch's sketch sizes need about 23 double-height sites.
     - The specification's goals hold the exact site products (1.8144, 9.072, 12.7008, 21.7728 and
       58.0608 um2). The latch is sized to sixteen sites with series stacks on shared diffusion,
       or stands as a listed miss with its measured area.
     - signoff's goals check, which passes for hvinv_x1 (5.4432 um2), hvtap (3.6288 um2) and
       hvfill (1.8144 um2). The latch measures 72.576 um2 on twenty sites and fails its goal, an
       open item (``swale:goals:hvdptpl_x1.area_um2``). Its eighteen nMOS fingers need 16.3 um
       of diffusion against the 14.9 um of two bands in sixteen sites, and the poly links of D1
       take the twentieth; the study names the devices that set the width.
   * - B2. The latch misses the typical D-Q bound with hvinv_x1 on D and DB
     - high
     - With ideal sources the sketch gives a least D-Q of 195 ps at typical. With hvinv_x1 drivers
       and 1 to 2 fF of wiring a node it is about 306 ps against 250 ps, and about 500 ps against
       450 ps at the slow corner.
     - The sizing study meets ``dq_min_typ``, ``dq_min`` and ``setup`` with the drivers and a
       wiring estimate, within sixteen sites, before layout. No bound moves.
     - The crosscheck ``test_latch_rows_with_drivers_and_wiring`` meets every row on the
       schematic with hvinv_x1 drivers and 1.5 fF on every net inside the cell: 192 ps at typical
       and 311 ps at slow against 250 and 450 ps (``make crosscheck`` of 2026-12-22). signoff's
       schematic items, with no wiring inside the cell, pass as well. The latch needs 18 nMOS
       fingers, two more than sixteen sites hold (B1). These figures, and the 202.4 ps at typical
       and 332.0 ps at slow that signoff gave on the extracted netlist, were taken with DB driven
       first and D from DB, which hides most of B2 (B6). Driven as the block drives it, the
       extracted latch gives 327.4 ps at typical and 527.0 ps at slow and misses both rows, as
       well as setup at typical (-91.7 ps against -100 ps). These are open items
       (``swale:spec:dq_min_typ``, ``swale:spec:dq_min``, ``swale:spec:setup``) until the latch
       is re-designed.
   * - B3. Timing from the D pin hides B2
     - high
     - When the pass device opens, node A pulls the rising D net down. At a source offset of
       +100 ps the D pin stalls and crosses 50% at +240 ps instead of about +151 ps, so D-Q read
       from the pin is 221 ps where the clean reference gives 306 ps, and both rows pass.
     - The data edge is timed at the driver's input crossing plus the delay of a twin hvinv_x1
       that drives the D pin's capacitance with no latch attached. The constraint search uses the
       same reference.
     - ``benches/dptpl.sp`` times every data edge at the earlier of its twins (B6).
       ``tests/test_dptpl.py`` holds a synthetic stalled D edge, on which the figures come from
       the twin and the pin's own crossing is later. The crosscheck ``test_bench_dq_against_meas``
       reads the four D-Q delays at +100 ps on the extracted netlists with ngspice's own measure
       from the earlier twin, and agrees within 1 ps.
   * - B4. The noise budget's dI/dt measures the corner of the input ramp
     - medium
     - At the template's reference (typical, 100 ps ramp, 25 fF, 1 ps step) the peak dI/dt reads
       24 to 97 mA/ns against 40 mA/ns, each at the ramp's first corner. That is the displacement
       step through the gate capacitance, not switching current, which rises at 8 to 14 mA/ns.
     - dI/dt is the slope of the supply current between 10% and 90% of its peak on the rising
       side, with the input driven through an hvinv_x1 at a stated time step. The 40 mA/ns
       budget stays.
     - ``make noise`` (``swale/noise.py``) drives every input through an hvinv_x1 at a fixed 1 ps
       step and takes the 10% to 90% slope of the hump that holds the peak (E3). A peak that lies
       at the source ramp's first corner is marked in the report. ``tests/test_noise.py`` holds a
       step and a spike at the ramp's corner that the slope must not report;
       ``tests/crosscheck/test_noise_hand.py`` holds hvinv_x1's rising output at typical against
       the DC currents of the kit's sg13_hv_pmos model card at the run's own node voltages: the
       peak within 5%, dI/dt between 0.6 and 1.0 times the quasi-static slope (the quasi-static
       current leaves out the gate's displacement current), and the falling output under a tenth
       of the rising one.
   * - B5. CI does not fit its time as planned
     - high
     - One latch transient takes about 1 s. Setup and hold on a 7 x 7 grid with about 12
       bisection steps each is 2,352 runs a corner, 10 to 19 min on 8 cores and 40 to 75 min on 2,
       before signoff's own sweeps and the characteriser's faults.
     - Constraint tables of 3 x 3, each bisection started from its neighbour's result within
       +-100 ps and limited to 8 steps, the 5 ps sweep only across the plateau, and fault builds
       of one cell at one corner. Each stage has a budget on the 8-core CI machine, and
       ``make test`` prints its time.
     - ``make test`` times each stage with ``swale.stages`` and fails when a stage or the total
       is over its budget (``tests/test_stages.py``). The 5 ps sweep covers the plateau only
       (``swale.dptpl.study.fine_range``). The constraint tables are 3 x 3, and every entry but the
       first of a table starts within +-100 ps of its neighbour and takes 8 steps
       (``test_neighbour_start_takes_its_steps_inside_its_window``). ``make lib`` of 2026-12-23
       took 2 min 22 s on 8 cores, with 920 latch runs and 634 runs of the other cells over both
       corners and the block arrangement's bench. No fault rebuilds the Liberty:
       the hold fault patches the committed file and the search fault runs a unit test.

Data reference of the latch
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 8 34 24 18

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B6. The driver order hides B2 again
     - high
     - The bench drove DB from the ramp and D from DB and timed data at D's twin, so DB arrived
       one inverter before the reference. The twins also carried the mean of a rising D's 5 fF
       and a falling D's 9 fF. The rows passed at 202 ps (typical) and 332 ps (slow).
     - The bench drives the latch as the block does, D from the ramp's hvinv_x1 and DB from D.
       Each pin's twin carries that pin's capacitance for the edge's own sense, and the data edge
       of each sense is the earlier twin. No bound moves.
     - ``benches/dptpl.sp`` and ``swale.dptpl.figures``. ``tests/test_dptpl.py`` holds DB 100 ps
       ahead of D (the reference is DB's), D 100 ps ahead of DB (it is D's) and a twin that never
       crosses, which fails. ``test_bench_dq_against_meas`` checks the bench's D-Q at +100 ps
       against ngspice's measure from the earlier twin, within 1 ps. signoff now reads 327.4 ps
       at typical and 527.0 ps at slow, and ``dq_min_typ``, ``dq_min`` and ``setup`` (typical)
       are open items until the latch is re-designed.
   * - B7. Balanced drive is not what a block builds
     - high
     - Judged with each pin driven from its own hvinv_x1, every flop of a block runs about 80 ps
       slower than the rows say, because logic gives one output a signal and the block makes DB
       from D.
     - The rows are judged in the block's arrangement. The balanced arrangement is reported for
       comparison with the paper.
     - signoff judges ``benches/dptpl.sp`` with ``balanced=0``. The crosscheck
       ``test_latch_rows_after_extraction`` runs both arrangements, and
       ``test_block_arrangement_against_balanced_drive`` requires the block's D-Q to be the
       longer. The study gives both (*hvdptpl_x1 sizing and layout study*, Results after
       extraction).
   * - B8. The safety condition of the per-pin checks was written backwards
     - high
     - A Liberty hold of 170 ps at typical, which balanced ramps can give, lets OpenSTA accept a
       change on D that the latch in the block's arrangement still captures, so data moves two
       stages on one edge.
     - ``make lib`` checks, at both corners and for each sense, that the per-pin checks with
       hvinv_x1's delay at DB's Liberty load enforce at least the block arrangement's window.
     - ``make lib`` runs the bench in the block's arrangement first, raises any constraint table
       that falls short of its window (``swale.dptpl.lib.block_window``), and then checks the
       written Liberty with ``swale.dptpl.arrangement`` against the bench's ``setup_d_rise_ps``,
       ``hold_d_rise_ps`` and the same for fall at both corners. ``tests/test_arrangement.py``
       holds a case just past each limit and either pin dominating, and ``tests/test_latch_char.py``
       the raise. The hold of falling D is raised by 34.2 ps at typical and 49.0 ps at slow;
       signoff's arcs check accepts the raised tables (*hvdptpl_x1 sizing and layout study*,
       Liberty). Building this check showed that the bench's hold missed a late falling D that
       pulls back a rise before Q crosses; ``test_late_falling_data_that_cancels_the_rise_has_reached_the_latch``
       covers the repair.
   * - B9. CLK->Q is longer in the block's arrangement than in the Liberty
     - medium
     - With data long settled, Q rises 416.2 ps after CLK with DB made from D, against 401.6 ps
       with balanced drive (typical), and no table shows it.
     - The bench reports settled CLK->Q per output in the block's arrangement, and ``make
       block-sta`` derates the latch's CLK->Q arcs by the excess over the Liberty.
     - The bench prints ``clk_q_rise_ps``, ``clk_qb_fall_ps``, ``clk_q_fall_ps`` and
       ``clk_qb_rise_ps`` at both corners; ``swale.dptpl.figures.settled_clock_to_output``
       refuses a sweep whose first two captures differ by more than 1%. On the extracted
       netlists Q rises 416.2 ps after CLK in the block's arrangement and 401.6 ps with balanced
       drive (typical). The Liberty, taken with ideal data ramps, gives 352.3 ps at the bench's
       slews, so the excess is 63.9 ps at typical and 112.2 ps at slow (*hvdptpl_x1 sizing and
       layout study*, Liberty; read from the bench's figures and the tables by bilinear
       interpolation). ``make block-sta`` derates every hvdptpl_x1 cell delay late by
       1 + (greatest excess) / (least CLK->Q of the table at the bench's clock slew), so that at
       least the excess is added at every load: 1.2782 at typical and 1.3332 at slow. It writes
       the factor and the one OpenSTA reports back into ``build/block/spi_regs/sta.txt`` and fails
       when they differ. ``tests/test_block_timing.py`` checks the typical factor against a hand
       calculation (63.9 ps over 229.7 ps) and the picking in both orders.
   * - B10. Twins carried the pass device's charge
     - high
     - Crossed 42 to 68 ps after the D pin.
     - Charge taken with CLK low. Arrangement check adds STA's later D to hold.
     - ``test_reference_against_the_d_pin_*``, ``tests/test_arrangement.py``. hvtgff_x1 at slow
       lags 6.4 ps, a listed miss.

Block flow
----------

The block flow's departures from the plan were given, with the plan's requirements, to a review
helper that had no part in them: ``abc -g AOI3,NOR``, the fanout trees of hvinv_x1 and the rule
that a latch's D comes from an hvinv_x1, hold padding at both corners, the clock tree's sizing,
the form of the B9 derate, the flow steps carried over by copies, the untimed synchronisers, and
the tap spacing with one SPEF for both corners. The helper reran synthesis, the flow on two cores
and OpenSTA into folders of its own, and simulated hvaoi21_x1 and the latch on the extracted
netlists with decks of its own. The flow on two cores gave the same placement as on eight. It did
not run signoff's routed DRC and LVS or a transistor-level run of the block's worst hold path.

.. list-table::
   :header-rows: 1
   :widths: 16 8 34 24 18

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1. A NOR built from hvaoi21_x1 falls later than either arc
     - medium
     - With A1 and A2 joined and B1 low, Y falls 211.6 ps after the input at slow (0.24 ns,
       5 fF), against 168.4 ps for A1 and 178.7 ps for A2 alone in the Liberty, and 155.1 ps
       against 109.6 and 122.8 ps at typical. The gap grows with the input slew. 185 of the 385
       hvaoi21_x1 in spi_regs are NORs, and their A1 and A2 fall arcs read up to 324.2 ps short
       at slow and 209.1 ps at typical.
     - The main Liberty keeps the single-pin arcs, which signoff's arcs check simulates.
       ``make lib`` writes the joined runs' cell_rise and cell_fall tables
       (``build/lib/swale_hv_<corner>_joined.txt``), and ``make block-sta`` brings each A1 and
       A2 arc of every hvaoi21_x1 used as a NOR2 up to the joined delay at that instance's own
       input slew and load, on maximum paths alone, by an SDF of increments. It then reads every
       such arc back from OpenSTA and fails unless the maximum delays equal the first run's plus
       the increment and the minimum delays are unchanged. A multiplying derate could not serve,
       because at a slow input and a light load the arc is 50 ps where the joined delay is
       246 ps (typical). The joined rise is faster than either arc over the whole table, so the
       maximum rise is left as it is and the minimum Liberty covers it.
     - ``tests/test_block_joined.py`` and ``tests/test_block_joined_readback.py``: increments at
       each arc's own slew and load on sloped tables, pins and edges in both orders, an
       operating point outside the table, and OpenSTA runs on ``tests/cases/block/nor.v`` in
       which the increments lengthen the NOR2's maximum path by exactly 0.2 ns, leave its minimum
       path and a plain hvaoi21_x1 alone, and are caught when the SDF's edges are swapped. OpenSTA
       takes an INCREMENT read before the delays are calculated as the arc's whole delay, so
       ``flow/scripts/sta.tcl`` calculates them first, and the read-back would catch the other
       order. The second review (N3 below) found the corrected arc still 1.5 to 6.1% short of
       simulation.
   * - G2. The fanout trees close with 0.15 fF to spare
     - medium
     - One latch unit (D, its DB inverter and 2 x 2 fF of wire, 10.185 fF) takes hvinv_x1 to
       237.3 ps against the 240 ps target at slow. With D's rise capacitance at 3.83 fF instead
       of 3.68 fF synthesis stops. The bench's charge measurement gives D 5.19 fF rising and
       9.61 fF falling at slow, where the Liberty gives 3.68 and 2.66 fF.
     - One D capacitance for the bench and the Liberty, or a stated reason for two, and a wire
       estimate for the D unit that leaves a stated margin.
     - Open (``review:G2``). ``make block-sta`` checks the routed D slews against D's
       ``max_transition``, and spi_regs meets them.
   * - G3. The fanout step assumes each driver's input slew
     - medium
     - An hvaoi21_x1 driving eight hvinv_x1, one of which drives a latch's D, gets no tree, and
       the D then has a 0.36 ns slew at slow against its 0.32 ns ``max_transition``, which only
       ``make block-sta`` found, after the flow.
     - Synthesis stops on any limit that OpenSTA still reports before placement.
     - ``tests/test_block_slew.py`` builds the case, shows that the fanout step leaves it and that
       OpenSTA reports r_q/D, and that ``swale.block.synth.check_limits`` stops on it. Trees are
       still sized from each driver's assumed input slew, not from OpenSTA's.
   * - G4. The clock tree's wire estimate misses its upper levels
     - low
     - Latches are grouped by name and upper levels by index, not by place. The routed leaf nets
       carry up to 6.11 fF against 4 fF estimated, and clk_2_0 19.4 fF against 8 fF; its
       inverter's slew is 0.603 ns at slow against the tree's 454 ps. Skew is 202 ps at typical
       and 322 ps at slow.
     - The tree is grouped by placement, and every tree net's slew is checked after routing.
     - Open (``review:G4``). ``make block-sta`` checks the clock slew at every latch against
       CLK ``max_transition`` and the ``max_transition`` of every inverter input.
   * - G5. The derate's stated reason was wrong
     - low
     - The excess of the block's CLK->Q over the Liberty is not independent of the clock slew:
       at slow it is 112 ps at 0.06 ns and 144 ps at 0.475 ns (26.5 fF). The derated table still
       covered the block's CLK->Q at all 16 points the helper simulated, by 12 ps at least. The
       "read back" line only echoed the factor that the script had set, and the flow's notes
       still said "greatest ratio".
     - The docstring and ``flow/README.md`` say what the factor is. The factor is read back from
       a timed path.
     - ``make block-sta`` times one latch's CLK->Q in a JSON path report and fails when it shows
       a factor more than 0.5% from the one asked (``tests/test_block_repair.py``). No test holds
       the derate against the block's CLK->Q at the block's largest clock slew
       (``review:G5``).
   * - G6. The DB inverter is not held beside its latch
     - low
     - ``db_inverter_gap_um`` is reported and never judged. 86 of the 96 DB inverters abut their
       latch, five stand more than 2 um away, the farthest 7.56 um, and the DB wire reaches
       2.52 fF against the bench's 1.5 fF. More D and DB wire lowered the CLK->Q excess in the
       helper's runs, so nothing fails today.
     - A limit on the gap or on the DB wire, with a case just past it.
     - Open (``review:G6``).
   * - G7. The tap check counted taps across a VSS rail
     - low
     - An NWell is shared only with the row across the VDD rail, but the check took hvtap in
       both neighbouring rows. Measured with the shared NWell alone the reach of spi_regs is
       still 18.9 um.
     - Only the row sharing the NWell counts.
     - ``tests/test_block_placement.py``: ``test_tap_across_a_vss_rail_does_not_count``.
   * - G8. A failed flow left the earlier block in place
     - low
     - ``make block-sta`` and signoff's routed check would then judge the earlier
       ``build/block/6_final.*``.
     - ``swale.block flow`` deletes them, and its report, before the flow starts.
     - ``tests/test_block_flow_cli.py``.
   * - G9. Minimum pulse width was not checked in the block
     - low
     - ``report_check_types`` ran without ``-min_pulse_width``. It is met with 9.65 ns to spare.
     - The check joins the others in ``flow/scripts/sta.tcl``.
     - ``make block-sta`` fails on any line of the report.

The NOR2 fix of G1 was given to a second review helper that had no part in it. The helper ran
OpenSTA on spi_regs and on small cases, ngspice on the extracted hvaoi21_x1 and hvinv_x1 at the
operating points of four NOR2 instances (with a straight ramp, and with the net's own driver,
wire and NOR2 loads), and 17 runs of changed copies of the code. It found the edge mapping, the
minimum paths, the slews of the two runs and the loads correct.

.. list-table::
   :header-rows: 1
   :widths: 16 8 34 24 18

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1. The count of increments proved nothing
     - medium
     - With ``read_sdf`` moved before the delay calculation the maximum NOR2 delays become the
       increments alone, worst setup slack reads 12.16 ns instead of 10.54 ns at slow, and the
       report still said "OpenSTA read 740" and passed.
     - Every NOR2 arc is read back from OpenSTA in both runs and compared.
     - ``tests/test_block_joined_readback.py``, with cases just past the 2e-6 ns limit on each
       column, swapped edges on each pin, a missing arc and garbled lines.
   * - N2. The tests could not tell which table or point was read
     - low
     - Every test used flat tables, so a lookup at a fixed load, or cell_fall for both edges,
       passed them all.
     - Sloped tables at two operating points, in both orders.
     - ``test_increment_follows_each_arc_own_slew_and_load``.
   * - N3. The corrected arc still reads short of simulation
     - low
     - With a straight ramp the joined fall is 1.5 to 2.1% above the corrected arc (table
       interpolation). With the net's own hvinv_x1 driver and real NOR2 loads it is up to 6.1%
       above (66.5 ps at u201, slow), against 4.4% for the A1 arc alone, because the joined stack
       switches high in the input swing, where a real edge is slower than a ramp.
     - A stated margin, or the real edge in the characteriser (the same family as G2).
     - Open (``review:N3``). spi_regs meets setup by 10.5 ns at slow.
   * - N4. The G1 text was wrong in two places
     - low
     - The failing case counted one pin at one point, and the fix named a Liberty change that was
       not built.
     - G1 above is rewritten.
     - This table.
   * - N5. Stale wording
     - low
     - The ``--joined`` help spoke of ratios, and the report said "OpenSTA read" without
       measuring.
     - Both say what is done.
     - The report line of ``make block-sta``.
   * - N6. Stale files in a corner's folder
     - low
     - ``joined_factors.txt`` of an earlier version stayed in the typical folder.
     - ``make block-sta`` empties each corner's folder first.
     - ``test_block_timing_clears_its_corner_folder``.
   * - N7. The joined file was not checked against its corner
     - low
     - The typical file given for slow was taken silently.
     - The corner and the output pin are checked.
     - ``test_tables_of_another_corner_fail``, ``test_tables_to_another_output_fail``.
   * - N8. Two netlist cases were misread
     - low
     - An instance with A1 and A2 both unconnected counted as a NOR2, and one with A1, A2 and B1
       on one net (an inverter) would take delays measured with B1 low.
     - Both are refused.
     - ``test_instances_that_the_tables_do_not_describe_fail``.

Tap rows from side edge to side edge
------------------------------------

The plan keeps everything but rails, wells, implants and ThickGateOx at least half a spacing
rule (0.105 um, half of Act.b) from a cell's side edges. The first cells drawn that way failed
signoff's abutment check. In rows that share a rail, the tap contacts of the cell above and below
landed at other x positions and broke Cnt.b and the contact-bar rules CntB.a1, CntB.b and
CntB.b2. A tap strip that stops 0.105 um short of the edge also leaves no room for a contact
with its Activ enclosure (Cnt.c) at the end sites, so a two-site tap cell would hold none.

The template was changed so that each tap row is an Activ strip from x = 0 to the cell width,
0.15 um either side of its rail line, with one 0.16 um contact at each site centre
(x = 0.24 + 0.48 k) on the rail line. Devices keep the 0.105 um clearance. The one-site filler
now carries both tap rows as well. The change was given, with the plan's requirements, to a
review helper that had no part in it, while the change was being drawn. The helper placed the
cells and two stand-ins (one with devices at exactly the 0.105 um clearance, one double-height)
beside each other in every legal flip and across shared rails, and ran the kit's KLayout deck on
each arrangement. Every pair of cells was clean (256 junctions in four rows). The findings
follow, and T2 was fixed after the review.

.. list-table::
   :header-rows: 1
   :widths: 16 8 34 24 18

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1. Unfilled gaps of one to three sites
     - medium
     - hvinv_x1 R0 at x = 0 and hvinv_x1 MY after a gap of one site give pSD.b (0.12 um against
       0.31 um). A gap of two sites gives TGO.e, and one of three sites gives TGO.e and NW.b.
       Gaps of four to seven sites are clean.
     - The block flow must place hvfill in every gap (``FILL_CELLS = hvfill``) after detailed
       placement and after every later placement change, and ``flow/README.md`` must say that an
       unfilled gap of one to three sites is illegal.
     - ``FILL_CELLS = hvfill`` in ``flow/platform/config.mk``, and ``flow/README.md`` says that a
       gap of one to three sites is illegal. ``tests/test_block_fill.py`` places gaps of one, two
       and three sites in a row and runs the flow's fill command on it, and
       ``swale.block placement`` fails on any gap left in the final block. signoff's routed DRC
       passes on spi_regs.
   * - T2. The template reader still assumed the old clearance
     - low
     - The NWell side extension was checked against 0.62 um less the 0.105 um clearance, but the
       ntap now reaches the side edge. With ``nwell_side = 0.52`` the reader accepted the
       template and a lone hvtap broke NW.e1. Nothing checked Act.d for the one-site filler's
       tap (``site_width = 0.40`` gives 0.120 um2 against 0.122 um2).
     - The reader checks ``nwell_side`` against NW.e1 directly and the one-site tap area against
       Act.d.
     - ``tests/test_template.py``: ``nwell_side`` one grid step under 0.62 um fails on NW.e1,
       and a 0.40 um site fails on Act.d.
   * - T3. Rows sharing a rail must share the 0.48 um grid
     - low
     - Three hvtap R0 at x = 0, 0.96 and 1.92 under hvtap MX shifted by 0.24 um give Cnt.b, and
       a shift of 0.12 um or 0.005 um gives CntB.a1 and CntB.b.
     - Every row and every macro boundary row that shares a rail with SWALE rows must sit on the
       core's 0.48 um grid, or be kept apart by a halo with no shared rail. ``flow/README.md``
       must say so.
     - ``swale.block placement`` checks that every row starts a multiple of 0.48 um from the
       core's lower-left corner, on the 3.78 um row grid, alternating R0 and MX, and that the
       pin tracks of every row lie on the block's tracks (``tests/test_block_placement.py``,
       ``tests/test_block_tracks.py``). ``flow/README.md`` states the rule.
   * - T4. The plan's abutment sentence no longer holds
     - low
     - The plan lists rails, wells, implants and ThickGateOx as the only layers that reach the
       side edges, and tap Activ now does too. A geometric check written from that sentence
       would flag every cell.
     - The template states the tap rows (``template/swale_hv.toml``, section ``taps``) and the
       template object's edge clearance applies to devices only. The plan's text is not the
       project's to change.
     - signoff's abutment check (``swale:abutment:rows_3.78um``) runs on the drawn cells.
   * - T5. The kit's 1.2 V cells cannot sit beside these cells
     - low
     - ``sg13g2_inv_1`` beside hvinv_x1 in one row breaks NW.c1, NW.d1 and TGO.d. A 1.2 V row
       sharing only the VSS rail breaks TGO.b (0.17 um against 0.27 um) and TGO.d. The tap rows
       themselves match the kit's.
     - None needed for a library of one supply. ``library.abuts`` never names a kit cell. A
       mixed floorplan needs separate rows with no shared rail and a halo of about 2.66 um.
     - signoff's abutment check runs with the library's own cells only.
   * - D1. Power-grid via stacks short dck and dclkb to VDD
     - high
     - The first layout took dck and dclkb between the rows on Metal2 that jogged over the middle
       VDD rail (y 3.68 to 3.88 um). In the probe block, pdngen dropped a via stack on the rail
       under each 2.2 um TopMetal1 strap, with a Metal2 pad 0.92 um either side of the strap and
       0.145 um either side of the rail. In 3 of 12 latches the pad met both Metal2 jogs, which
       joined dck and dclkb to VDD. pdngen gave no warning and detailed routing reported no
       violation, because the shapes merge.
     - dck and dclkb cross the middle rail on poly, 0.13 um wide, through gaps in the ntap row
       (one contact lost at each, 18 of 20 left, LU.a unaffected). dclkb runs straight from the
       driver's gate column into the right keeper's gate. The cell grew from nineteen sites to
       twenty to open a pMOS-free column for dck in both rows.
     - ``tests/test_cells.py``: ``test_metal2_keeps_off_the_rails`` holds every drawn cell's
       Metal2 0.355 um from each rail's centre line; on the first layout it finds six shapes.
       A second reviewer, with no part in the layout, re-ran the OpenROAD probe on the
       twenty-site latch (twelve latches in R0, MX and MY under straps, twenty strap offsets): no
       power-grid shape touches a latch net or comes within 0.21 um of its Metal2, the nearest
       being 1.175 um away, while the same checks on the first layout find the short. signoff's
       ``routed`` check runs LVS of the block and would show such a short.
   * - D2. Cell Metal2 blocks vertical routing tracks
     - medium
     - A through route on a Metal2 track needs 0.31 um clear either side. In the first layout
       Metal2 blocked 16 of 19 tracks. In the present one c3 (0.155 to 6.735 um in the lower gap)
       and A (5.395 to 6.935 um in the upper gap) block tracks 0 to 14, and 5 of 20 cross the
       cell. The kit's only cell with Metal2 blocks 11 of 35.
     - Long horizontal runs inside the cell move to Metal3, the router's horizontal layer, and
       the library states a floor of free vertical tracks a cell.
     - ``python -m swale.pinaccess`` counts the vertical Metal2 tracks clear of OBS across each
       cell, and hvdptpl_x1 keeps 5 of 20. No floor is set yet (``review:D2``). The block routes
       with no detailed-route violation, and its global-route overflow was not read.
   * - D3. Pin access is thin
     - medium
     - In the probe with CLK's own Metal2 in OBS, detailed routing stopped on DRT-0073 (no access
       point). In the first layout CLK had two usable crossings, (3.12, 1.89) and (3.60, 1.89),
       boxed in on Metal2 between c3 and the dclkb jog, and D and DB had one each.
     - Every signal pin keeps two crossings with a Via1 clear of OBS and a free Metal2 escape
       from one of them. Metal2 of a pin's own net goes into its PORT, not OBS.
     - In the second reviewer's probe on the twenty-site latch, detailed routing reached every
       latch pin with no violation left, and OpenROAD found 3 access points each for CLK, D and
       DB, 10 for Q and 4 for QB, in every orientation. DB and CLK can leave on Metal2 only
       northwards. ``python -m swale.pinaccess`` counts each signal pin's clear crossings and
       escapes from the LEF, and ``tests/test_pinaccess.py`` holds it. A1, A2 and B1 of
       hvaoi21_x1 and D, DB and Q of hvdptpl_x1 have one crossing each, against the two of the fix
       (``review:D3``). In spi_regs the detailed router reaches every pin of all 96 latches and
       ends with no violation.
   * - D4. Poly links against Metal2, in numbers
     - medium
     - A poly link needs 0.13 um of poly and 0.07 um to Activ each side, so it costs one or two
       ntap contacts and a column free of pMOS in both bands. The first layout had no such
       column in its lower row.
     - Taken as D1's fix. The lower row's pMOS strip breaks for the dck link, and the upper row
       is set 0.49 um to the right so that its keeper gate meets the driver's gate column.
     - signoff's drc, lvs and abutment checks on the twenty-site layout.
   * - D5. The LEF writer and Metal2
     - low
     - Before the latch, the writer read Metal1 only, and a Metal2 line would have been left out
       of the LEF, which signoff's lef check refuses. Via1 was not written either.
     - The writer lists Metal2 and Via1 under OBS and refuses a pin label on Metal2.
     - ``tests/test_lef.py``: ``test_metal2_goes_to_the_obstructions``,
       ``test_via1_goes_to_the_obstructions`` and ``test_pin_label_on_metal2_refused``; signoff's
       lef check on the latch.
   * - D6. c3 ended 0.11 um from the left edge
     - low
     - A neighbour's Via1 on its edge track (0.24 um in, Metal2 pad 0.145 um) would stand
       0.205 um from it, under Mn.b.
     - Cell Metal2 keeps 0.145 + 0.21 - 0.24 = 0.115 um from the side edges. c3 starts at
       0.155 um.
     - ``test_devices_keep_clear_of_the_side_edges`` holds Metal2 to 0.115 um.
   * - D7. The plan no longer describes the latch
     - low
     - The plan says a cell adds devices, poly, contacts and Metal1, and that the tap rows carry a
       contact at each site centre. The latch draws Metal2 and Via1 for c3 and A, and its ntap
       row has two gaps inside the cell.
     - The README states both for hvdptpl_x1: Metal2 only in the gaps between the bands, listed
       under OBS, and ntap gaps only where poly crosses and never in an edge site. The plan is
       not the project's to change.
     - ``test_tap_contacts_on_site_centres_in_both_flips`` keeps the edge sites' contacts and
       leaves out a middle-rail contact only where poly crosses; the canvas refuses a gap in an
       edge site.
   * - D8. The LEF has no antenna data
     - low
     - No pin carries ANTENNAGATEAREA or ANTENNADIFFAREA, so OpenROAD's antenna repair sees no
       gate behind an input. Inside the cell c3 has about 1.2 um2 of Metal2 on 1.16 um2 of gate,
       far under the ratio of 200.
     - The writer gives each input its gate area from the CDL and each pin that reaches
       diffusion its diffusion area. The block flow runs ``check_antennas``.
     - ``tests/test_lef.py``: ``test_gate_area_counted_from_the_schematic``,
       ``test_diffusion_area_measured_on_the_layout``, ``test_pins_without_a_gate_or_a_drain`` and
       ``test_port_on_no_transistor``. The block flow runs ``check_antennas`` after detailed
       routing and fails on any violation; spi_regs has none.
   * - D9. The pulse nets carry more wiring than the estimate
     - no failure
     - dclkb extracts at 3.9 fF against the 1.5 fF the sizing assumed, and the study had warned
       that more than about 2 fF on the pulse nets would miss hold at slow.
     - None needed. Every latch row passes on the extracted netlist.
     - signoff's spec rows on the extracted netlist at both corners; the study's table of
       extracted wiring.
   * - E1. The D-Q rows and the area goal pull against each other
     - high
     - The starting 18 nMOS fingers already needed more band than sixteen sites hold, and every
       lever but the keepers and the pulse width adds fingers and gate load on A or B.
     - The re-design searched the schematic in the block's arrangement one lever at a time, drew
       and extracted the best combinations, and chose by the rows first and the area second. No
       sizing tried meets ``dq_min_typ`` or ``dq_min``; both stay listed with the best figures
       (292.4 ps at typical, 476.9 ps at slow) and the chosen sizing's (298.9 and 497.5 ps).
     - The study's tables of searched and extracted variants (*hvdptpl_x1 sizing and layout
       study*, Re-design); ``tests/test_dptpl_search.py``; ``tests/test_dptpl_variant.py`` and
       ``tests/crosscheck/test_latch_variant.py`` for the variant runner; signoff's spec rows.
   * - E2. More D capacitance stops the block's synthesis
     - high
     - One latch unit took hvinv_x1 to 237.3 ps against the 240 ps target at slow, so 0.15 fF more
       D capacitance would stop synthesis. The Liberty's and the bench's D capacitance are taken
       in different windows.
     - Both definitions are kept, because the bench's includes the charge the pulse draws after
       the edge, and ``make lib`` reports them side by side. A margin of 1 fF over D is stated and
       reported for one latch unit; the trees are sized without it, because one hvinv_x1 cannot
       drive any latch unit with it. The chosen sizing keeps D's pass device, since a second
       finger on D raised its capacitance to 5.50 fF.
     - ``tests/test_data_pins.py``; ``tests/test_block_latch_unit.py`` (just inside and just outside
       the margin; the trees' margin is a listed miss); the pending row review:E2.
   * - E3. dI/dt between 10% and 90% of the peak misreads a two-hump edge
     - medium
     - On a capturing edge the 10% point falls on the pulse generator's hump, so the loudest edge
       ranks the quietest.
     - dI/dt from the valley before the peak's hump, capturing and quiet edges apart.
     - ``tests/test_noise.py`` holds a synthetic two-hump current with its valley at 30% of the
       peak, and two pulses of unequal height in both orders. ``tests/crosscheck/test_noise_bench.py``
       runs the report's latch deck in the bench's arrangement at typical and holds the capturing
       edge's peak and charge within 5% of the bench's peak_idd and of the bench's charge over
       that edge's window; it records the plain rule beside the hump's slope.
   * - E4. The layout rewrite and the code move break three fault patches
     - medium
     - The pulse-chain and MP8-gate faults hunked the hand coordinates, the setup-positive-only
       fault hunked the characteriser's old file, and ``swale.char`` imported the latch's code.
     - The latch's characteriser, arrangement check and Liberty group live in ``swale/dptpl/``,
       and ``make lib`` runs them there. The three patches were written again against the
       generator, the schematic and the moved characteriser.
     - ``tests/test_char_imports.py``; ``signoff run`` with faults 8 of 8.
   * - E5. A stage split from successive crossings cannot fail
     - low
     - Stages from one 50% crossing to the next add up to the D-Q whatever the waveform, and a
       driver stage from the ramp adds the twin's delay.
     - The driver stage runs from the twin to the pin, and each stage is run again alone, driven
       by its measured inputs, with the sum within 10% of the D-Q.
     - ``tests/crosscheck/test_latch_split.py``, which also shows a split from the ramp missing;
       the study's table (Where the time goes).
