# hvdptpl_x1 sizing and layout study

hvdptpl_x1 is the differential pass-transistor pulsed latch of "Differential pass transistor
pulsed latch" (Electrical Engineering 89, 2007, section 3), built from `sg13_hv_nmos` and
`sg13_hv_pmos` for 3.3 V. A pulse generator (three delay inverters, a NAND with CLK, and a driver)
opens two nMOS pass devices for a short pulse after each rising CLK edge. The pass devices write D
onto node A and DB onto node B, a cross-coupled pMOS pair restores full swing, and two clocked
nMOS keepers hold A and B while the pulse is low. QB is driven from A and Q from B.

The sizing was done on the schematic (`cells/hvdptpl_x1.cdl`) with hvinv_x1 drivers on D and
DB. The layout (`swale/cells/dptpl.py`) is described under Layout. The figures after extraction,
taken as a block drives the latch, are under Results after extraction, and the latch misses
its D-Q rows there until it is re-designed.

## Devices

W is per finger. Every finger fits the single-height bands of the template (0.60 um nMOS,
0.78 um pMOS), and wider devices are repeated instances.

| devices | function | nMOS W x fingers, L | pMOS W x fingers, L |
|---|---|---|---|
| MN1-MN3, MP1-MP3 | pulse delay chain, one inverter each | 0.60 x 1, 0.45 | 0.78 x 1, 0.45 |
| MN4, MN5, MP4, MP5 | pulse NAND of CLK and c3 (series nMOS) | 0.60 x 2 each, 0.45 | 0.78 x 2 each, 0.40 |
| MN6, MP6 | pulse driver, dclkb to dck | 0.60 x 1, 0.45 | 0.78 x 2, 0.40 |
| MN7, MN8 | pass devices D to A, DB to B | 0.60 x 1 each, 0.45 | |
| MP7, MP8 | cross-coupled restore | | 0.40 x 1 each, 0.40 |
| MN9-MN12 | keepers, gate pairs B/dclkb and A/dclkb in series | 0.30 x 1 each, 0.45 | |
| MN13, MP13, MN14, MP14 | output inverters, QB from A and Q from B | 0.60 x 2 each, 0.45 | 0.78 x 2 each, 0.40 |

The cell has 18 nMOS and 15 pMOS fingers (33 devices).

## Bench

`benches/dptpl.sp` follows section 4 of the paper, with the latch driven as a block drives it.
An hvinv_x1 drives D from an ideal ramp, and a second hvinv_x1, fed from D, drives DB. Q and QB
carry 25 fF each, and every bench net that the block would wire (D, DB, Q, QB) carries 1.5 fF
more. The clock period is 2 ns with 100 ps edges. Rising data is set up for one clock edge and
falling data for the next, and the offset is swept from -300 to +700 ps in 10 ps steps.

The data edge is timed at twins of the D and DB drivers, which drive the pin capacitance with no
latch attached (*Design review of the plan*, B3 and B6). There is one pair of twins for each data
sense. Each twin carries the capacitance of its pin for that pin's own edge, because a rising D
draws far less charge than a falling one. The capacitance is taken first in the same deck, as
the charge into each pin over one period with the pass device opening, divided by the swing:

| pin and edge | typical, extracted | slow, extracted |
|---|---|---|
| D rising | 5.52 fF | 5.19 fF |
| D falling | 9.93 fF | 9.61 fF |
| DB rising | 5.46 fF | 5.14 fF |
| DB falling | 9.64 fF | 9.23 fF |

The latch starts to move on whichever input arrives first, so the data edge of a sense is the
earlier of its two twins, and each sense is placed against its clock edge by its own reference.
With DB made from D the D twin is always the earlier. The offset is the data edge at 50% less
CLK at 50%.

From the sweep `swale.dptpl` reads, for each offset and each data edge, whether the change
reached Q or QB and whether both outputs settled within 10% of the rail before the next edge. The
D-Q delay of an offset is the worst of Q and QB over rising and falling data. `dq_min_ps` is the
least D-Q over the captured offsets, and `setup_ps` is minus the earliest offset at which D-Q is
within 2% of it, interpolated; `plateau_ps` is the width of that range. `hold_ps` is the least
offset from which on a data change reaches neither output and leaves Q at the value D had at the
edge, the later of the two senses, to the sweep's 10 ps step. `capture_late` is 1 when the point at +100 ps captures both senses. For each
sense apart the bench also prints the window from D (setup by the 2% rule on that sense, the last
captured offset and the hold) and the settled CLK->Q and CLK->QB, read at the earliest captured
offset and refused unless the next offset agrees within 1%. These are for the latch's Liberty and
the block (*Design review of the plan*, B8 and B9). An activity run of 20 cycles with 4 data
changes gives the energy per cycle, the peak VDD current, and the charge from VDD in the half
period around the rising and around the falling clock edge. The drivers, the twins and the clock
source have their own supply, so these figures hold the latch alone (pulse generator and output
loads included, clock pin drive excluded).

With `balanced=1` the deck drives each pin from its own hvinv_x1, fed from complementary ramps
that cross together, which is the arrangement of the paper. Its figures are reported and not
judged, because a block gives one logic output a signal and makes DB from D (B7).

The sizing put a wiring estimate of 1.5 fF on every net inside the cell (stack nodes included),
the middle of the 1 to 2 fF that the budgets review assumed (*Design review of the plan*, B2).
signoff's schematic runs see no wiring inside the cell.

Until `make crosscheck` of 2026-12-23, the bench drove DB from the ramp and D from DB, and timed
data at D's twin with the mean of the rising and falling pin capacitance. DB then arrived one
inverter before the reference, which hid about 125 ps of D-Q at typical. Every figure that the
study took that way has been run again, and the old figures are quoted below only where they
are named as such.

## Results on the schematic

The study's figures are from `make crosscheck` (`tests/crosscheck/test_dptpl_bench.py`) of
2026-12-23, with the wiring estimate. The signoff columns are from `signoff sim
signoff/swale.toml dptpl --schematic` of the same day, with no wiring inside the cell.

| row | bound | typical, study | slow, study | typical, signoff | slow, signoff |
|---|---|---|---|---|---|
| dq_min_typ, dq_min (ps) | <= 250 typical, <= 450 | 326.8 | 518.2 | 313.4 | 497.6 |
| setup (ps) | <= -100 | -108.8 | -150.8 | -76.3 | -100.3 |
| capture | >= 1 | 1 | 1 | 1 | 1 |
| hold (ps) | <= 600 | 370 | 540 | 310 | 440 |
| energy_cycle (fJ) | printed | 571.2 | 459.3 | 457.2 | 366.5 |
| peak_idd (mA) | printed | 0.698 | 0.402 | 0.682 | 0.387 |
| charge_rise (fC) | printed | 111.5 | 76.0 | 90.0 | 69.1 |
| charge_fall (fC) | printed | 61.6 | 77.1 | 48.5 | 53.1 |

The schematic misses `dq_min_typ` and `dq_min` by 48 to 77 ps in either column, and setup at
typical with no wiring inside the cell. The plateau within 2% of the least D-Q is 37 ps wide at
typical and 58 ps at slow. The least D-Q lies near the end of the pulse (+100 ps at typical in
signoff's run), where data passes straight through the open pass device. For earlier data the
output waits for the pulse, so D-Q falls one for one with the offset. With the DB-first bench
the same sizing had read 192.5 ps at typical and 310.8 ps at slow with the wiring estimate, and
met every row.

### Wiring estimate

The pulse is set by the delay chain and the NAND, whose nets are small, so the wiring on them
moves the pulse end and with it setup and hold. The D-Q delay moves less.

| wiring inside the cell | dq_min typical | dq_min slow | setup typical | setup slow | hold typical | hold slow |
|---|---|---|---|---|---|---|
| none | 313.4 ps | 497.6 ps | -76.3 ps | -100.3 ps | 310 ps | 440 ps |
| 1.0 fF a net | 321.1 ps | 509.9 ps | -98.9 ps | -134.8 ps | 350 ps | 510 ps |
| 1.5 fF a net | 326.8 ps | 518.2 ps | -108.8 ps | -150.8 ps | 370 ps | 540 ps |

Hold at slow grows by 100 ps from no wiring to 1.5 fF a net. The extracted netlist, with 1.2 to
4.1 fF on the pulse nets but almost none on the stack nodes, has its setup and hold between the
first two rows and its D-Q just above the last (Results after extraction).

## Writability and pulse width

Data is written while the pulse is high. The pass device pulls the high side of A or B down
against its cross-coupled pMOS, and the other node follows up through its pass device to about
VDD less a threshold, until the pair regenerates. The driver's nMOS (0.60 um) in series with the
pass device (0.60 um) is the weak link, because node A or B carries about 7 fF of output-inverter
gate. If the pulse closes before the two nodes have crossed, the keepers turn on with A and B near
mid-rail and the latch hangs there.

The pulse (dck from 50% up to 50% down after CLK at 50%) of the final sizing is:

| wiring inside the cell | typical | slow |
|---|---|---|
| none | 96 to 294 ps after CLK, 197 ps wide | 141 to 438 ps, 297 ps wide |
| 1.5 fF a net | 114 to 369 ps, 255 ps wide | 167 to 554 ps, 387 ps wide |

These were read from a transient of the latch alone with D held low (exploration run, deck not
kept).

The window between writability and hold was found by exploration runs of the bench on variant
netlists, whose scripts are not kept. They ran the DB-first bench with the earlier hold rule,
which missed a late falling D that pulls back the rise the edge had started, so their hold
figures cannot be compared with the present bench's:

- The plan's sketch sizes (25 nMOS fingers) met every row at typical but held data to +660 ps at
  slow, over the 600 ps hold bound.
- A first fit to sixteen nMOS fingers, with a minimum-width delay chain (0.30/0.40 um), met every
  row with 1.5 fF a net but captured nothing with no wiring. Its pulse was 120 ps wide at
  typical, and A and B were both at 1.3 V when it closed.
- Delay inverters with a channel length of 0.8 um made the pulse longer than the hold bound
  allowed at slow.
- The final chain uses full-width fingers (0.60/0.78 um, pMOS at L = 0.45 um), so that its delay
  is set more by the devices than by the wiring, and a two-finger NAND nMOS stack opens the pulse
  about 50 ps earlier at typical and 80 ps at slow, which buys back hold.

## Drivers against ideal sources

With the drivers and twins replaced by ideal inverters (no delay, no output resistance), at the
slow corner (`test_drivers_against_ideal_sources_at_the_slow_corner`, `make crosscheck` of
2026-12-23, schematic with the wiring estimate):

| | hvinv_x1 drivers | ideal sources |
|---|---|---|
| dq_min | 518.2 ps | 408.3 ps |
| setup | -150.8 ps | -209.6 ps |
| hold | 540 ps | 460 ps |

The drivers add 110 ps of D-Q, move the setup 59 ps later and hold a late falling D 80 ps
longer. Part of the D-Q is the pass
device pulling on a driven D net when the pulse opens (*Design review of the plan*, O4), and part
is DB, which follows D one inverter later. With the DB-first bench the drivers had read 100 ps shorter than ideal
sources, since the reference lagged the pin that moved first.

## Setup and the sweep step

A second sweep in 5 ps steps covers only the plateau, from 20 ps before the 10 ps setup crossing
to the last captured offset (`test_setup_agrees_at_10_and_5_ps_steps` and
`test_setup_steps_after_extraction`, `make crosscheck` of 2026-12-23):

| netlist | corner | setup, 10 ps | setup, 5 ps | plateau, 10 ps | plateau, 5 ps |
|---|---|---|---|---|---|
| schematic, 1.5 fF a net | typical | -108.8 ps | -108.7 ps | 37.2 ps | 37.8 ps |
| schematic, 1.5 fF a net | slow | -150.8 ps | -150.8 ps | 57.6 ps | 57.9 ps |
| extracted | typical | -91.7 ps | -91.6 ps | 31.6 ps | 33.0 ps |
| extracted | slow | -120.6 ps | -120.5 ps | 51.4 ps | 51.8 ps |

## Clock transition

A slow CLK edge shortens the pulse, because the NAND and the first delay inverter switch at
different points of the edge. Data 100 ps after the edge is captured at these CLK transitions
(20% to 80%, the Liberty's slew indices, `test_capture_against_clock_slew` and
`test_capture_against_clock_slew_after_extraction`, `make crosscheck` of 2026-12-23):

| netlist | corner | 0.03 | 0.08 | 0.16 | 0.32 | 0.64 | 1.28 | 2.56 ns |
|---|---|---|---|---|---|---|---|---|
| schematic, 1.5 fF a net | typical | 1 | 1 | 1 | 1 | 1 | 1 | 0 |
| schematic, 1.5 fF a net | slow | 1 | 1 | 1 | 1 | 1 | 1 | 0 |
| extracted | typical | 1 | 1 | 1 | 1 | 0 | 0 | 0 |
| extracted | slow | 1 | 1 | 1 | 1 | 1 | 0 | 0 |

The extracted netlist sets the limit. `make lib` bisects it between the grid points in the same
arrangement and finds 605.5 ps at typical and 857.0 ps at slow (`make lib` of 2026-12-23), so
CLK's `max_transition` is 605.5 ps in the Liberty of both corners.

## Liberty

`make lib` characterises the latch on the extracted netlist with D and DB as complementary
ramps that cross together. Setup and hold are where CLK->Q has grown by 10% over its settled
value, and the Liberty setup adds that 10% back. The figures below are from `make lib` of
2026-12-23 at 0.2 ns CLK transition, 0.16 ns data transition and 25 fF, in ps.

| figure | typical | slow |
|---|---|---|
| setup, rising D / falling D | -86.6 / -87.3 | -161.3 / -161.5 |
| hold, rising D / falling D | 365.7 / 400.3 | 506.2 / 556.1 |
| hold of falling D before the block's correction | 366.1 | 507.1 |
| CLK->Q rise / fall at 0.1 ns CLK | 354.9 / 372.1 | 530.4 / 573.6 |
| CLK->QB rise / fall at 0.1 ns CLK | 355.1 / 373.0 | 530.6 / 575.1 |
| CLK max_transition (least of both corners written) | 605.5 | 857.0 |
| `min_pulse_width_high` / `_low` | 124.4 / 198.2 | 188.3 / 309.4 |
| D capacitance rise / fall, pass device on (fF) | 4.56 / 3.78 | 3.68 / 2.66 |
| CLK capacitance rise / fall (fF) | 8.64 / 6.95 | 7.91 / 6.68 |

With a hold near 366 ps against a CLK->Q near 355 ps at typical, a latch that drives another
latch directly fails hold in STA, as L1 of the design review expects, and the block pads such
paths. `tests/crosscheck/test_latch_constraints.py` compares the typical setup and hold with the
bench's own sweep on ideal complementary drivers, and `tests/crosscheck/test_latch_pulse_width.py`
runs the pulse widths at 1.1 and 0.7 times their values.

The Liberty's CLK->Q comes from ideal data ramps, and the latch in the block's arrangement is
slower, because the hvinv_x1 on D sags when the pass device opens (*Design review of the plan*,
B9). At the bench's 0.06 ns CLK transition and 26.5 fF, with the bench's settled figures
(Results after extraction):

| output | typical, Liberty | typical, block | slow, Liberty | slow, block |
|---|---|---|---|---|
| Q rise | 352.3 | 416.2 | 530.4 | 642.6 |
| QB fall | 368.0 | 401.3 | 571.6 | 636.8 |
| Q fall | 367.2 | 394.1 | 570.1 | 619.8 |
| QB rise | 352.5 | 401.1 | 530.7 | 612.4 |

The excess, up to 63.9 ps at typical and 112.2 ps at slow, is the late derate that the block's
STA must apply to the latch's CLK->Q arcs.

### The block's arrangement

In the block DB comes from D through an hvinv_x1, and OpenSTA checks D and DB on their own.
`make lib` runs the bench in that arrangement first and raises any constraint whose per-pin
checks, with hvinv_x1's delay at DB's Liberty load, enforce less than the bench's window from
D. The raise is the shortfall at the bench's 0.06 ns CLK and data transitions plus 0.1 ps for
the Liberty's rounding, added to every entry of the table, and the Liberty says so in a
comment. The check then runs again on the written Liberty (`build/lib/arrangement.txt`):

| corner | D | hvinv_x1 delay | enforced setup | bench setup | enforced hold | bench hold |
|---|---|---|---|---|---|---|
| typical | rise | 47.4 | -58.8 | -91.7 | 295.4 | 160.0 |
| typical | fall | 79.2 | -27.4 | -116.3 | 330.1 | 330.0 |
| slow | rise | 55.5 | -115.7 | -120.6 | 440.2 | 220.0 |
| slow | fall | 100.6 | -70.8 | -158.3 | 490.1 | 490.0 |

DB's own setup check, later by the inverter's delay, sets the enforced setup, and D's own hold
check sets the enforced hold. Falling D needs the raise. When the edge has started to store a 1
and D falls late, the pass device pulls A back before Q crosses, so the latch keeps the late 0
although neither output moves. The bench counted that as a change that did not reach the
latch, until its hold was made to read the value Q is left at as well; since then falling D
holds 330 ps at typical and 490 ps at slow, against 160 and 220 ps for rising D. signoff's arcs
check accepts the raised tables at both corners (run of 2026-12-23).

## Cross-checks

| figure | second measurement | typical | slow |
|---|---|---|---|
| D-Q at +100 ps, four edges, extracted | ngspice `meas` from the earlier twin on the same run, within 1 ps | 296.9 to 329.6 ps | 513.1 to 551.7 ps |
| charge_rise, extracted | `meas integ` of the VDD current over the 20 rising-edge windows, within 1% | 99.73 fC against 99.66 | 73.65 against 73.69 |
| energy_cycle, schematic with 1.5 fF a net | C V^2 of the clock nets each cycle and of A and the output with its load at 20% activity | 571.2 fJ against 373.0 | 459.3 against 300.9 |

The hand figure for energy counts gate capacitance (oxide capacitance from the kit's hv model
cards) and the wiring estimate. It leaves out diffusion capacitance, crowbar current and the part
of A or B that the pass device charges, so it reads two thirds of the simulated figure. The test
accepts a ratio of 0.6 to 1.0, which a factor of 2 in either direction leaves. After extraction
the rising and the falling edge draw 99.7 and 50.7 fC at typical and 73.7 and 59.8 fC at slow,
so a swapped edge is caught at both corners.

## Comparison with hvtgff_x1

`cells/hvtgff_x1.cdl` is an hv transmission-gate master-slave D flop from the same template
(16 nMOS and 16 pMOS fingers, output inverters as the latch's), run by the same bench with its D
and DB driven as the latch's (`test_comparison_flop`, `make crosscheck` of 2026-12-23, schematic
with the wiring estimate).

| corner | flop | dq_min | setup | energy_cycle | E x D | peak_idd |
|---|---|---|---|---|---|---|
| typical | hvdptpl_x1 | 326.8 ps | -108.8 ps | 571.2 fJ | 186.6 fJ ns | 0.698 mA |
| typical | hvtgff_x1 | 679.1 ps | 180.9 ps | 283.7 fJ | 192.7 fJ ns | 0.488 mA |
| slow | hvdptpl_x1 | 518.2 ps | -150.8 ps | 459.3 fJ | 238.0 fJ ns | 0.402 mA |
| slow | hvtgff_x1 | 1058 ps | 291.9 ps | 229.5 fJ | 242.8 fJ ns | 0.280 mA |

The latch draws about twice the energy of the flop, mostly in its pulse generator, which switches
every cycle, and reaches Q in about half the time, so its E x D is only 2 to 3% lower. Its peak
VDD current is 43% higher. Neither energy counts the drive of the CLK pin. By hand, the latch's
CLK gates (8.6 fF) take 94 fJ a cycle at typical and the flop's (2.8 fF) about 31 fJ, which puts
the latch's E x D 2% above the flop's (217 against 214 fJ ns). The DB-first bench had given the latch an E x D 43% lower. The
bench's hold figure is not a hold time for the master-slave flop, which captures no data that
arrives after the edge, so it is not compared.

## Layout

The cell is drawn with klayout.db on twenty double-height sites, 9.60 x 7.56 um (72.576 um2),
against the specification's goal of sixteen (58.0608 um2). VSS runs on both outer rails and VDD
on the middle one. Each row has its nMOS band at its VSS rail and its pMOS band at the middle rail.

| row | nMOS strips, left to right | pMOS strips |
|---|---|---|
| lower | delay inverters 3 and 2; inverter 1, the NAND stacks and the driver in one strip | the same order, broken after the first NAND half for the dck link |
| upper | QB's inverter, keeper MN10/MN9, pass MN7 with D; DB with pass MN8, keeper MN11/MN12, Q's inverter | QB's inverter and MP7 on the left, MP8 and Q's inverter on the right |

The two NAND stacks are drawn apart, so the schematic names their middle nodes n4a and n4b. The
keepers (0.30 um) sit in the half of the nMOS band towards the pMOS, and their dclkb gates are
contacted between the nMOS band and the VSS rail, where one Metal1 line joins them. The
cross-coupled pMOS (0.40 um) sit in the half of the pMOS band towards the nMOS, with one contact.
The upper row is set 0.49 um right of the lower one.

The Metal1 VDD rail separates the rows. dck and dclkb cross it on poly 0.13 um wide, through two
gaps in the ntap row, which leave 18 of its 20 contacts. dclkb is one straight poly line from the
driver's gate through the rail into the right keeper's gate; dck rises from a contact in the lower
gap to the bar that joins the pass gates. Metal2 carries c3 across the lower row's gap, where the
straps of the delay inverters close every Metal1 track, and A past B's strap in the upper row's
gap. No Metal2 comes near a rail, where a block's power grid drops its via stacks (*Design review
findings*, D1). The LEF lists the Metal2 and Via1 as obstruction (`lef/hvdptpl_x1.lef`).

### Why twenty sites

The upper row sets the width. Its nMOS diffusion spans 8.85 um, which with half an Activ space at
each side edge needs 9.06 um, nineteen sites. Sixteen sites leave two nMOS bands of 7.47 um each
inside the edge clearance, 14.94 um in all. The eighteen nMOS fingers need 16.33 um: 15.22 um of
gate pitch (0.83 um a contacted finger, 1.53 um a series pair between contacts), at least three
strips because six nets end a strip (c1, c2, c3, dck, D and DB), 0.30 um of end diffusion a
strip, and a 0.21 um break where two strips share a band. Seventeen sites give 15.90 um and
cannot hold them. Eighteen would hold them only in a split that puts the output inverters beside
the pulse generator and links eight nets between the rows.

A first layout on nineteen sites (68.947 um2) took dck and dclkb over the rail on Metal2 and
passed every drawn check, but in a block the power grid's via stacks on the middle rail would
have shorted both nets to VDD (*Design review findings*, D1). A poly link needs a column free of
pMOS in both rows, 0.27 um wide. dclkb runs straight up the driver's gate column into the right
keeper, so that column must stay under the keeper, and dck needs a column under the upper row's
pMOS-free middle, between MP7 and MP8. Breaking the lower pMOS strip there costs
0.57 um (a second VDD contact and the link's column), and in nineteen sites no break point met
both conditions. The twentieth site opens it: the lower pMOS strip breaks after the first NAND
half, the part to its right moves by 0.66 um, and the upper row moves by 0.49 um.

The devices that set the width are the two-finger output nMOS (MN13, MN14), which drive the
25 fF loads, and the two-finger NAND stack (MN4, MN5), which the pulse timing needs.

## Results after extraction

signoff runs the bench on the netlists that `signoff extract` writes, the latch's and hvinv_x1's
(`signoff run signoff/swale.toml` of 2026-12-23 on the twenty-site layout). `make crosscheck` of
the same day ran the same netlists through `swale.dptpl` (`test_latch_rows_after_extraction`) in
both arrangements, and its block column equals signoff's to the printed digit.

| row | bound | typical, block | slow, block | typical, balanced | slow, balanced |
|---|---|---|---|---|---|
| dq_min_typ, dq_min (ps) | <= 250 typical, <= 450 | 327.4 | 527.0 | 242.5 | 396.5 |
| setup (ps) | <= -100 | -91.7 | -120.6 | -163.3 | -228.5 |
| capture | >= 1 | 1 | 1 | 1 | 1 |
| hold (ps) | <= 600 | 330 | 490 | 340 | 490 |
| energy_cycle (fJ) | printed | 496.3 | 400.2 | 495.9 | 399.9 |
| peak_idd (mA) | printed | 0.660 | 0.375 | 0.671 | 0.380 |
| charge_rise (fC) | printed | 99.7 | 73.7 | 100.0 | 74.1 |
| charge_fall (fC) | printed | 50.7 | 59.8 | 50.3 | 59.2 |

The rows are judged in the block's arrangement. There the latch misses `dq_min_typ` by 77 ps,
`dq_min` at slow by 77 ps, and setup at typical by 8 ps. These are open items until the latch is
re-designed, and no bound moves. The balanced arrangement is 85 ps faster at typical and 130 ps at
slow, which agrees with the review's second measurement (*Design review of the plan*, B6) within
5 ps. With the DB-first bench signoff had read 202.4 ps and 332.0 ps, and every row passed.

Window from D and settled CLK->Q of each data sense, in the block's arrangement (the bench's own
figures, `make crosscheck` of 2026-12-23):

| figure | typical, rising D | typical, falling D | slow, rising D | slow, falling D |
|---|---|---|---|---|
| setup by the 2% rule (ps) | -91.7 | -116.3 | -120.5 | -158.3 |
| last captured offset (ps) | 150 | 150 | 210 | 210 |
| hold (ps) | 160 | 330 | 220 | 490 |
| settled CLK->Q (ps) | 416.2 (Q rise) | 394.1 (Q fall) | 642.6 (Q rise) | 619.8 (Q fall) |
| settled CLK->QB (ps) | 401.3 (QB fall) | 401.1 (QB rise) | 636.8 (QB fall) | 612.4 (QB rise) |

Rising data sets the setup. With balanced drive Q rises 401.6 ps after CLK at typical and
613.6 ps at slow, so the block's arrangement adds 14.6 ps and 29.0 ps to a rising Q (*Design
review of the plan*, B9). A late rising D stops reaching the latch at +160 ps at typical in the
block's arrangement and at +240 ps with balanced drive, a late falling D only at +330 and
+340 ps, because it can pull back the rise that the edge has started before Q crosses.

The figures of the study that are not rows, from `make crosscheck` of 2026-12-23:

| figure | typical, schematic | typical, extracted | slow, schematic | slow, extracted |
|---|---|---|---|---|
| plateau within 2% (ps) | 37.2 | 31.6 | 57.6 | 51.4 |
| setup at 5 ps steps (ps) | -108.7 | -91.6 | -150.8 | -120.5 |
| largest capturing CLK transition (ns) | 1.28 | 0.32 | 1.28 | 0.64 |

The schematic column is the study's run with the wiring estimate of 1.5 fF. After extraction
the latch captures data 100 ps after the edge up to a CLK transition of 0.32 ns at typical and
0.64 ns at slow among the Liberty's slew indices, and `make lib`'s bisection places the limits
at 605.5 and 857.0 ps. A slow CLK edge shortens the pulse, and the extracted pulse nets carry more
wiring than the estimate (below), so CLK's `max_transition` in the Liberty must come from the
extracted netlist.

### Wiring against the estimate

Magic's wiring capacitance on each net inside the cell (`build/study/dptpl/wiring.txt`, from
`tests/crosscheck/test_latch_wiring.py`) is set against the 1.5 fF a net that the sizing assumed:

| net | dclkb | A | B | dck | c3 | c2 | c1 | n4a, n4b | fa, fb |
|---|---|---|---|---|---|---|---|---|---|
| extracted (fF) | 4.13 | 2.42 | 2.39 | 2.19 | 2.08 | 1.26 | 1.17 | 0.01 | 0.01 |

The pulse nets together carry 10.8 fF against 7.5 fF estimated, dclkb most because it spans both
rows, and the poly links add to dclkb and dck. The stack nodes carry almost none, against 1.5 fF
each. D-Q grows by 14 ps at typical and 29 ps at slow over the schematic with no wiring, from the
wiring on A, B and the outputs. Setup and hold move by 10 to 20 ps, between the study's cases of
no wiring and 1 fF a net. The extracted netlist runs the kit's models with `pre_layout=0`, which trims the
modelled gate overlap that the schematic runs keep, so part of the wiring is offset there (the
README's Characterisation section gives the size of that effect on hvinv_x1).

A hand figure for node A checks Magic's number: the net's poly outside the gates, Metal1 and
Metal2, each by its area and perimeter with the kit's substrate capacitance per area and per
length from its Magic extraction rules, plus the overlaps with other nets' poly and Metal1
(`tests/crosscheck/test_latch_wiring.py`, record in `build/study/dptpl/wiring_a.txt`). It gives
1.50 fF against Magic's 2.42 fF. The hand figure leaves out the sidewall coupling between
neighbouring lines (0.65 fF to B alone), so the test accepts a ratio of 0.5
to 1.0, which a doubled or halved extraction leaves.
