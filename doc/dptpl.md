# hvdptpl_x1 sizing and layout study

hvdptpl_x1 is the differential pass-transistor pulsed latch of "Differential pass transistor
pulsed latch" (Electrical Engineering 89, 2007, section 3), built from `sg13_hv_nmos` and
`sg13_hv_pmos` for 3.3 V. A pulse generator (three delay inverters, a NAND with CLK, and a driver)
opens two nMOS pass devices for a short pulse after each rising CLK edge. The pass devices write D
onto node A and DB onto node B, a cross-coupled pMOS pair restores full swing, and two clocked
nMOS keepers hold A and B while the pulse is low. QB is driven from A and Q from B.

The sizing was done on the schematic (`cells/hvdptpl_x1.cdl`) with hvinv_x1 drivers on D and
DB, and then re-done against the rows in the block's arrangement (Re-design). Every sizing is a
device table (`swale/dptpl/devices.py`), and the layout (`swale/cells/dptpl.py`) is generated from
it, so each variant that the study keeps is drawn and extracted. The figures after extraction,
taken as a block drives the latch, are under Results after extraction. The latch misses its D-Q
rows there at both corners.

## Devices

W is per finger. Every finger fits the single-height bands of the template (0.60 um nMOS,
0.78 um pMOS), and wider devices are repeated instances. The table is the chosen sizing, variant
m_passb_drv_cross of the re-design.

| devices | function | nMOS W x fingers, L | pMOS W x fingers, L |
|---|---|---|---|
| MN1-MN3, MP1-MP3 | pulse delay chain, one inverter each | 0.60 x 1, 0.45 | 0.78 x 1, 0.45 |
| MN4, MN5, MP4, MP5 | pulse NAND of CLK and c3 (series nMOS) | 0.60 x 2 each, 0.45 | 0.78 x 2 each, 0.40 |
| MN6, MP6 | pulse driver, dclkb to dck | 0.60 x 1, 0.45 | 0.78 x 3, 0.40 |
| MN7 | pass device D to A | 0.60 x 1, 0.45 | |
| MN8 | pass device DB to B | 0.60 x 2, 0.45 | |
| MP7, MP8 | cross-coupled restore | | 0.30 x 1 each, 0.40 |
| MN9-MN12 | keepers, gate pairs B/dclkb and A/dclkb in series | 0.30 x 1 each, 0.45 | |
| MN13, MP13, MN14, MP14 | output inverters, QB from A and Q from B | 0.60 x 2 each, 0.45 | 0.78 x 2 each, 0.40 |

The cell has 19 nMOS and 16 pMOS fingers (35 devices). The sizing the re-design started from
(`devices.START`) had one finger on MN8, two on MP6 and 0.40 um cross-coupled pMOS, 18 and 15
fingers. The figures are of the chosen sizing, from `make crosscheck` and `make lib` of
2026-12-24, wherever a section does not name the starting sizing.

## Bench

`benches/dptpl.sp` follows section 4 of the paper, with the latch driven as a block drives it.
An hvinv_x1 drives D from an ideal ramp, and a second hvinv_x1, fed from D, drives DB. Q and QB
carry 25 fF each, and every bench net that the block would wire (D, DB, Q, QB) carries 1.5 fF
more. The clock period is 2 ns with 100 ps edges. Rising data is set up for one clock edge and
falling data for the next, and the offset is swept from -300 to +700 ps in 10 ps steps.

The data edge is timed at twins of the D and DB drivers, which drive the pin capacitance with no
latch attached (*Design review of the plan*, B3 and B6). There is one pair of twins for each data
sense. Each twin carries the capacitance of its pin for that pin's own edge. The capacitance is
taken first in the same deck, as the charge into each pin over its edge with the clock held low,
divided by the swing. The pass device is then off, as it is before any clock edge, so the twin
crosses where the pin does until the pulse opens. Where the pin crosses 100 ps or more before the
clock edge, the twin and the pin agree within 0.4 ps at both corners after extraction
(`test_reference_against_the_d_pin_after_extraction`, `make crosscheck` of 2026-12-24).

| pin and edge | typical, extracted | slow, extracted |
|---|---|---|
| D rising | 0.473 fF | 0.492 fF |
| D falling | 0.471 fF | 0.492 fF |
| DB rising | 0.543 fF | 0.560 fF |
| DB falling | 0.541 fF | 0.557 fF |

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
2026-12-24, with the wiring estimate. The signoff columns are from `signoff sim
signoff/swale.toml dptpl --schematic` of the same day, with no wiring inside the cell.

| row | bound | typical, study | slow, study | typical, signoff | slow, signoff |
|---|---|---|---|---|---|
| dq_min_typ, dq_min (ps) | <= 250 typical, <= 450 | 365.6 | 592.1 | 335.5 | 547.3 |
| setup (ps) | <= -100 | -50.4 | -80.6 | -45.0 | -56.6 |
| capture | >= 1 | 1 | 1 | 1 | 1 |
| hold (ps) | <= 600 | 320 | 470 | 260 | 380 |
| energy_cycle (fJ) | printed | 604.1 | 485.3 | 489.0 | 391.6 |
| peak_idd (mA) | printed | 0.705 | 0.402 | 0.677 | 0.390 |
| charge_rise (fC) | printed | 122.2 | 82.3 | 100.3 | 76.7 |
| charge_fall (fC) | printed | 60.8 | 79.5 | 47.9 | 53.8 |

The schematic misses `dq_min_typ` and `dq_min` by 85 to 142 ps in either column, and setup at
both corners. The plateau within 2% of the least D-Q is 55 ps wide at typical and 94 ps at slow.
The least D-Q lies where the pulse has just opened (+70 ps at typical and +130 ps at slow in the
study's run), where data passes straight through the open pass device. For earlier data the
output waits for the pulse, so D-Q falls one for one with the offset.

### Wiring estimate

The pulse is set by the delay chain and the NAND, whose nets are small, so the wiring on them
moves the pulse end and with it setup and hold. The D-Q delay moves less.

| wiring inside the cell | dq_min typical | dq_min slow | setup typical | setup slow | hold typical | hold slow |
|---|---|---|---|---|---|---|
| none | 335.4 ps | 547.3 ps | -45.0 ps | -56.6 ps | 260 ps | 380 ps |
| 1.0 fF a net | 354.9 ps | 576.1 ps | -49.2 ps | -75.0 ps | 300 ps | 440 ps |
| 1.5 fF a net | 365.6 ps | 592.1 ps | -50.4 ps | -80.6 ps | 320 ps | 470 ps |

Hold at slow grows by 90 ps from no wiring to 1.5 fF a net. The extracted netlist, with 1.2 to
4.1 fF on the pulse nets but almost none on the stack nodes, has its D-Q and hold between the
first two rows, and a setup at typical earlier than any row (Results after extraction).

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
2026-12-24, schematic with the wiring estimate):

| | hvinv_x1 drivers | ideal sources |
|---|---|---|
| dq_min | 592.1 ps | 402.2 ps |
| setup | -80.6 ps | -208.0 ps |
| hold | 470 ps | 500 ps |

The drivers add 190 ps of D-Q, move the setup 127 ps later and shorten the hold by 30 ps. Part
of the D-Q is the pass device pulling on a driven D net when the pulse opens (*Design review of
the plan*, O4), and part is DB, which follows D one inverter later.

## Setup and the sweep step

A second sweep in 5 ps steps covers only the plateau, from 20 ps before the 10 ps setup crossing
to the last captured offset (`test_setup_agrees_at_10_and_5_ps_steps` and
`test_setup_steps_after_extraction`, `make crosscheck` of 2026-12-24):

| netlist | corner | setup, 10 ps | setup, 5 ps | plateau, 10 ps | plateau, 5 ps |
|---|---|---|---|---|---|
| schematic, 1.5 fF a net | typical | -50.4 ps | -50.7 ps | 54.7 ps | 54.3 ps |
| schematic, 1.5 fF a net | slow | -80.6 ps | -80.6 ps | 93.5 ps | 94.0 ps |
| extracted | typical | -57.2 ps | -57.3 ps | 42.5 ps | 42.2 ps |
| extracted | slow | -75.6 ps | -75.4 ps | 67.0 ps | 67.5 ps |

## Clock transition

A slow CLK edge shortens the pulse, because the NAND and the first delay inverter switch at
different points of the edge. Data 100 ps after the edge is captured at these CLK transitions
(20% to 80%, the Liberty's slew indices, `test_capture_against_clock_slew` and
`test_capture_against_clock_slew_after_extraction`, `make crosscheck` of 2026-12-24):

| netlist | corner | 0.03 | 0.08 | 0.16 | 0.32 | 0.64 | 1.28 | 2.56 ns |
|---|---|---|---|---|---|---|---|---|
| schematic, 1.5 fF a net | typical | 1 | 1 | 1 | 1 | 1 | 1 | 0 |
| schematic, 1.5 fF a net | slow | 1 | 1 | 1 | 1 | 1 | 1 | 0 |
| extracted | typical | 1 | 1 | 1 | 1 | 1 | 0 | 0 |
| extracted | slow | 1 | 1 | 1 | 1 | 1 | 0 | 0 |

The extracted netlist sets the limit. `make lib` bisects it between the grid points in the same
arrangement and finds 772.2 ps at typical and 1171.6 ps at slow (`make lib` of 2026-12-24). Both
lie past 0.64 ns, the last clock slew of the latch's own tables, so the Liberty gives CLK a
`max_transition` of 640 ps at both corners.

## Liberty

`make lib` characterises the latch on the extracted netlist with D and DB as complementary
ramps that cross together. Setup and hold are where CLK->Q has grown by 10% over its settled
value, and the Liberty setup adds that 10% back. The figures below are from `make lib` of
2026-12-24 at 0.2 ns CLK transition, 0.16 ns data transition and 25 fF, in ps.

| figure | typical | slow |
|---|---|---|
| setup, rising D / falling D | -80.1 / -93.5 | -137.8 / -166.3 |
| hold, rising D / falling D | 373.1 / 373.7 | 517.2 / 518.1 |
| setup of rising D before the block's correction | -80.1 | -148.6 |
| CLK->Q rise / fall at 0.1 ns CLK | 315.0 / 346.1 | 473.7 / 544.4 |
| CLK->QB rise / fall at 0.1 ns CLK | 349.0 / 364.4 | 521.7 / 565.8 |
| CLK max_transition found (640 written at both corners) | 772.2 | 1171.6 |
| `min_pulse_width_high` / `_low` | 111.1 / 198.9 | 168.8 / 312.6 |
| D capacitance rise / fall, pass device on (fF) | 4.41 / 3.63 | 3.63 / 2.93 |
| CLK capacitance rise / fall (fF) | 8.63 / 7.08 | 7.96 / 6.82 |

With a hold near 373 ps against a CLK->Q of 315 to 364 ps at typical, a latch that drives another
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
| Q rise | 311.9 | 389.3 | 473.3 | 594.2 |
| QB fall | 359.7 | 395.9 | 562.8 | 630.7 |
| Q fall | 341.7 | 364.2 | 541.7 | 583.5 |
| QB rise | 346.1 | 389.0 | 521.5 | 591.8 |

The excess, up to 77.4 ps at typical and 120.9 ps at slow, is the late derate that the block's
STA must apply to the latch's CLK->Q arcs (`make block-sta` of 2026-12-24, `build/block/spi_regs/sta.txt`).

### The block's arrangement

In the block DB comes from D through an hvinv_x1, and OpenSTA checks D and DB on their own.
`make lib` runs the bench in that arrangement first and raises any constraint whose per-pin
checks, with hvinv_x1's delay at DB's Liberty load, enforce less than the bench's window from
D. The raise is the shortfall at the bench's 0.06 ns CLK and data transitions plus 0.1 ps for
the Liberty's rounding, added to every entry of the table, and the Liberty says so in a
comment.

STA times D with the Liberty's D capacitance on its driver, which is taken with the pass device
on, while the bench's reference carries the pin as it is before the pass device opens. STA's D
therefore arrives later than the bench's reference, by hvinv_x1's delay at the Liberty's D
capacitance less its delay at the bench's, each with the 1.5 fF wire and DB's inverter. The check
adds that difference to the bench's hold, where it counts against the latch. It leaves the
bench's setup as it is, which errs the safe way. The check then runs again on the written
Liberty (`build/lib/arrangement.txt`, `make lib` of 2026-12-24):

| corner | D | hvinv_x1 delay | STA's D later by | enforced setup | bench setup | enforced hold | bench hold, moved |
|---|---|---|---|---|---|---|---|
| typical | rise | 60.7 | 35.4 | -37.2 | -57.1 | 310.9 | 185.5 |
| typical | fall | 95.8 | 17.6 | -13.6 | -70.8 | 314.1 | 307.6 |
| slow | rise | 72.6 | 44.6 | -75.5 | -75.6 | 470.6 | 244.6 |
| slow | fall | 127.0 | 19.2 | -48.4 | -73.7 | 472.9 | 439.2 |

DB's own setup check, later by the inverter's delay, sets the enforced setup, and D's own hold
check sets the enforced hold. Rising D at slow needs the raise: DB's check enforced -86.3 ps
against the bench's -75.6 ps, so that table is raised by 10.8 ps. Falling D comes closest on hold,
6.5 ps at typical. When the edge has started to store a 1 and D falls late, the pass device pulls
A back before Q crosses, so the latch keeps the late 0 although neither output moves. The bench's
hold reads the value Q is left at as well, so falling D holds 290 ps at typical and 420 ps at
slow, against 150 and 200 ps for rising D.

### Data pin capacitance

The Liberty and the bench define the capacitance of D and DB differently, and both definitions
are kept. The Liberty takes the charge into the pin over its own edge, with complementary ideal
ramps at 0.06 ns centred in the pulse, so that the pass device is on throughout. That is the load
which OpenSTA should give the pin's driver, because the negative setup lets a data edge fall
inside the pulse. The bench (Bench above) takes the charge over the pin's edge with the clock held
low, so that the pass device is off, which is what the pin carries before a clock edge and what
its twins carry. The difference is node A or B, which the pin charges through the open pass
device. signoff's own capacitance check also holds CLK low and reads about the bench's figure
(the `tool:` rows of `signoff/pending`).

`make lib` sets the two side by side, per pin, edge and corner, in `build/lib/data_pins.txt`
(`python -m swale.dptpl.data_pins`), and fails when a Liberty entry or a bench figure is missing or
unreadable. From the sweep commands of `make lib` and `python -m swale.dptpl.data_pins` of
2026-12-24, in fF:

| pin and edge | typical, Liberty | typical, bench | slow, Liberty | slow, bench |
|---|---|---|---|---|
| D rising | 4.411 | 0.473 | 3.634 | 0.492 |
| D falling | 3.632 | 0.471 | 2.927 | 0.492 |
| DB rising | 6.388 | 0.543 | 5.508 | 0.560 |
| DB falling | 5.964 | 0.541 | 4.654 | 0.557 |

The Liberty's figure grows with the data transition, because a slower edge lets more of A's charge
flow within it. On the starting sizing at slow, rising D took 3.68 fF at 0.06 ns, 4.41 fF at 0.10 ns and 4.66 fF at
0.16 ns (exploration run of the characteriser's capacitance measurement at those transitions,
2026-12-23, script not kept). At 0.2 ns the ramp no longer fits within the 309 ps pulse.

The block's fanout step therefore sizes D and DB with a margin of 1 fF over the Liberty's larger
edge (`DATA_MARGIN_PF` in `swale/block/fanout.py`). The margin is a capacitance rather than a
share of the pin, because the charge that the pass device adds does not shrink with a variant's
smaller D. It covers the growth from 0.06 to 0.16 ns above, and it is worth about 18 ps of
hvinv_x1's rising transition near 11 fF at slow. It is also six times the 0.15 fF by which one
latch unit met its target without it. The block's use of the margin is described in *Block flow*,
Synthesis.

`python -m swale.block unit --liberty LIBERTY --report FILE` prints the D capacitance of a slow
Liberty and the result of one latch unit, and exits non-zero when the unit misses its target, so
that each sizing variant of the latch reports both. For the present Liberty it gives D 3.634 fF
rising and 2.927 fF falling, and a latch unit of 11.142 fF that takes hvinv_x1 to 254.3 ps against
240 ps (run of 2026-12-24). The unit must lose 0.805 fF, so the larger edge of D at slow must
come down to 2.83 fF.

## Where the time goes

The D-Q of the worse data sense is split into stages at the bench's least-D-Q offset of that
sense, in the block's arrangement. For the chosen sizing the worse sense is rising data at both
corners. The path runs from the twin of D's driver through D, DB's inverter and pass device MN8
onto B, and from there to Q through Q's inverter at typical, and to QB through A and QB's
inverter at slow, where B's fall has to turn MP7 on before A rises. Each stage runs from one
boundary crossing to the next, so the stages of the full run add up to its D-Q exactly:

| boundary | definition |
|---|---|
| D's twin at 50% | the earlier twin of rising data at 50% of VDD, the bench's data reference |
| D, DB at 50% | the pins at 50% of VDD |
| B at 80% | B falling through 80% of VDD, about one pMOS threshold below the rail (0.57 V at 100 nA at typical, exploration run of the kit's model, deck not kept), where MP7 starts to pull A up |
| B at 50% | B falling through 50% of VDD |
| Q at 50% | Q rising through 50% of VDD |

The driver stage starts at the twin, never at the ideal ramp, because the D-Q is timed from the
twin (*Design review of the plan*, E5). The pass stage covers MN8 pulling B down against MP8, with
the wait for dck, and regeneration covers B's fall while A rises and turns MP8 off. For falling
data the chain would be D's twin, D, A at 80%, A or B at 50%, and the output, with no inverter
stage, because D pulls A down itself.

A split from successive crossings cannot fail, so each stage is run again on its own. A stage's
run holds every device and capacitor of the bench and of the latch's netlist that touches the
stage's own nodes. Every other node that those elements reach (the stage's inputs, and the far
side of its loads) is driven by a piecewise-linear source that plays back that node's waveform
from the full run. The stage's own nodes start at the full run's values, because the
cross-coupled pair alone can settle in either state. The delay of each stage is read from its own
run, at both ends, and the sum of those delays must lie within 10% of the D-Q.

| stage | typical, full run | typical, alone | slow, full run | slow, alone |
|---|---|---|---|---|
| D's driver, D's twin to D | 1.0 | 1.0 | 1.8 | 1.8 |
| DB's inverter, D to DB | 42.4 | 42.5 | 68.0 | 68.1 |
| pass device against the cross-coupled pMOS, DB to B at 80% | 61.5 | 62.0 | 96.5 | 96.8 |
| regeneration, B at 80% to B at 50% (typical) or A at 50% (slow) | 63.4 | 63.1 | 110.0 | 109.8 |
| output inverter into 25 fF, to Q at typical and QB at slow | 174.3 | 174.3 | 285.6 | 285.6 |
| sum against D-Q | 342.5 | 342.9 (1.001) | 561.9 | 562.1 (1.000) |

Delays are in ps, and the ratio of the separate sum to the D-Q is in parentheses. The figures are
from `python -m swale.dptpl.split --corner CORNER --netlist build/extracted/hvdptpl_x1.spice
--driver build/extracted/hvinv_x1.spice` of 2026-12-24 on the chosen sizing, which took the
offset from the bench's sweep (+80 ps at typical, +110 ps at slow). Its D-Q equals the bench's
`dq_min` of Results after extraction. The same command takes a schematic with `--schematic` and
`--wiring`. On the starting sizing the same split had read 74.7 ps for the pass stage, 67.3 ps
for regeneration and 189.2 ps for the output inverter at typical, with Q the worse output at both
corners.

The second finger on MN8 takes 13 ps out of the pass stage at typical, and the narrower MP7 and
MP8 and the earlier pulse of the three-finger driver take the rest. The output inverter takes
51% of the D-Q at both corners. Its two pMOS fingers charge Q's 26.5 fF while B is still falling
through its lower third, which the pulse leaves at about 0.6 V at typical when it closes, so the
inverter and B's slow tail together set the largest stage. B's fall from DB's crossing to 50%
takes 124.9 ps at typical, about half of it regeneration. The driver stage is 1.0 ps at typical
and 1.8 ps at slow, because at the least-D-Q offset the pulse has begun to open as D crosses and
slows the pin by that much.

Every neighbouring node is played back, so a stage whose elements and boundaries are complete
repeats the full run within 0.3 ps. The check fails where a stage leaves out a load or an input or
starts elsewhere than the stage before it ended. A driver stage timed from the ramp adds the
twin's own delay, 124 ps at typical and 178 ps at slow on the starting sizing (38% and 34% of
the D-Q), and
`tests/crosscheck/test_latch_split.py` asserts that such a split misses. That test runs the split
at +100 ps at typical, the offset that the capture row requires every variant to capture, in six
ngspice runs, and read 348.7 ps against 349.5 ps (`make crosscheck` of 2026-12-24).

## Cross-checks

| figure | second measurement | typical | slow |
|---|---|---|---|
| D-Q at +100 ps, four edges, extracted | ngspice `meas` from the earlier twin on the same run, within 1 ps | 306.6 to 349.5 ps | 499.1 to 563.2 ps |
| charge_rise, extracted | `meas integ` of the VDD current over the 20 rising-edge windows, within 1% | 111.4 fC against 111.3 | 80.31 against 80.35 |
| energy_cycle, schematic with 1.5 fF a net | C V^2 of the clock nets each cycle and of A and the output with its load at 20% activity | 604.1 fJ against 403.1 | 485.3 against 324.9 |
| data reference, extracted, block's arrangement | the D pin's own crossing, where it lies 100 ps or more before the clock edge, within 5 ps | within 0.23 ps | within 0.38 ps |

The hand figure for energy counts gate capacitance (oxide capacitance from the kit's hv model
cards) and the wiring estimate. It leaves out diffusion capacitance, crowbar current and the part
of A or B that the pass device charges, so it reads two thirds of the simulated figure. The test
accepts a ratio of 0.6 to 1.0, which a factor of 2 in either direction leaves. After extraction
the rising and the falling edge draw 111.4 and 50.7 fC at typical and 80.3 and 63.5 fC at slow,
so a swapped edge is caught at both corners. The figures are from `make crosscheck` of
2026-12-24. On the schematic the same reference check holds the latch within 0.43 ps and
hvtgff_x1 within 3.8 ps at typical, and hvtgff_x1 at slow, 6.4 ps, is a listed miss.

## Comparison with hvtgff_x1

`cells/hvtgff_x1.cdl` is an hv transmission-gate master-slave D flop from the same template
(16 nMOS and 16 pMOS fingers, output inverters as the latch's). It exists only to set the latch
beside a conventional flop on E x D and on peak supply current, and the comparison is reported,
never judged.

### Layout of hvtgff_x1

The flop is drawn by `swale/cells/tgff.py` as one gate-matrix row on the single-height template,
36 sites, 17.28 x 3.78 um (65.3184 um2). It is no release cell, so `make compare` draws and
extracts it and judges it alone with `signoff/compare.toml`.

From the left, the row holds the clkb and data inverters about one supply contact, the master's
transmission gate and keeper, the master's output inverter and the clkp inverter. After the row's
one break in the diffusion come the slave's transmission gate and keeper and the QB, Q and slave
inverters. A transmission gate has clkb on one device and clkp on the other, and its keeper the
reverse, so no column can carry one clock on both bands. Each transmission-gate device and each
clock gate of the slave keeper stands alone in its band, in a column of its own. The master
keeper's two clock gates share one column whose poly is cut between the bands.

clkp runs on Metal2 at 0.545 um, between the VSS rail and the nMOS band, and clkb at 3.10 um,
between the pMOS band and the VDD rail. Each reaches its gates through Via1 and a vertical Metal2
stub, and the master keeper's narrow fingers leave room for their contacts right on the lines.
The gap between the bands then carries m1 and s1 at 1.42 um and db, m2, s2, CLK and D at
1.80 um, and s1 and s2 hop on Metal2 over the Q and QB straps. The slave keeper has clkb on its
nMOS and clkp on its pMOS finger, the reverse of the lines' sides, so its two gates cannot share
a cut column without one stub crossing the other's line.

| arrangement | height | sites | area |
|---|---|---|---|
| every clock gate in a column of its own, both clock inverters at the left | single | 41 | 74.3904 um2 |
| master keeper's clock gates in one cut column | single | 38 | 68.9472 um2 |
| slave inverter moved to the row's end | single | 37 | 67.1328 um2 |
| clkp inverter after the master (the drawn cell) | single | 36 | 65.3184 um2 |
| the drawn row split before the slave | double | 20 | 72.576 um2 |

Each single-height arrangement was drawn and found clean by `signoff run signoff/compare.toml
--only drc,lvs` (2026-12-24). The double-height one was placed with the generator's columns and
not drawn.
Its two rows carry the same columns, each with its own edge clearance, so no split can come under
18 double-height sites, which is the area of the single row.

`make compare` (`signoff run signoff/compare.toml`, 2026-12-24, 13 s) signs the drawn cell off.
The kit's DRC deck finds no violation, LVS matches 32 devices and 6 ports with VDD and VSS taken
as joined, and the extraction holds 15.06 fF of wiring. The capture row holds at the three
corners, and the planted fault that leaves a clock gate open fails LVS. The corners are the
release's two and a fast one (ff, 3.6 V, -40 C), which only this configuration uses, because the
analog kind wants two process extremes. signoff's area figure for an analog block (92.04 um2) is
the extent of every layer, NWell and ThickGateOx included, not the cell outline. The
configuration's bench (`benches/tgff.sp`) drives CLK and D from ideal sources, unlike the bench
of the table below, so its CLK-to-Q, energy and peak current are recorded as stretch rows and are
not compared here.

### On the latch bench

`make comparison` (`python -m swale.dptpl.compare`) runs both flops on their extracted netlists
through the latch bench at both corners, 101 offsets in 10 ps steps and the activity run of 20
cycles at 20% data activity. Each is driven as a block drives it. The flop's D comes from an
hvinv_x1. The latch's D comes from an hvinv_x1 and DB from D through a second one, which the
block needs only for the latch, so that driver is moved to a supply of its own and its energy
counts to the latch. Its delay counts already, because the latch is timed from the earlier twin.
The clock pin's energy counts to both: the charge that the clock source puts into CLK over a
quarter period either side of the rising edge, times VDD, which a driver would draw from its
supply. The flop has no DB pin, so it has no balanced run, which would time it from the DB twin.
The bench's hold is not a hold time for the master-slave flop, which captures no data that
arrives after the edge, so it is not compared.

Run: `make comparison SKIP_BUILD=1` of 2026-12-24, 119 s on 8 cores (`build/compare/report.txt`).

| corner | flop | arrangement | D-Q min, ps | setup, ps | own, fJ | DB driver, fJ | CLK pin, fJ | energy, fJ | E x D, fJ ns | peak IDD, mA | CLK, fF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | hvdptpl_x1 | block | 342.5 | -57.2 | 535.07 | 10.09 | 85.40 | 630.55 | 215.99 | 0.6870 | 8.004 |
| typical | hvdptpl_x1 | balanced | 284.7 | -106.9 | 534.64 | 10.17 | 85.40 | 630.21 | 179.43 | 0.7032 | 8.004 |
| typical | hvtgff_x1 | block | 633.6 | 134.3 | 290.60 | 0 | 33.24 | 323.84 | 205.17 | 0.4744 | 2.677 |
| slow | hvdptpl_x1 | block | 561.9 | -75.6 | 431.48 | 8.02 | 68.92 | 508.42 | 285.70 | 0.3888 | 7.500 |
| slow | hvdptpl_x1 | balanced | 457.8 | -162.6 | 431.27 | 7.99 | 68.92 | 508.18 | 232.67 | 0.4001 | 7.500 |
| slow | hvtgff_x1 | block | 990.9 | 224.1 | 236.36 | 0 | 26.31 | 262.67 | 260.29 | 0.2704 | 2.520 |

The CLK capacitance is the charge within the 100 ps clock ramp over VDD. In the block's
arrangement the latch draws 1.9 times the flop's energy, mostly in its pulse generator, which
switches every cycle, and its CLK pin takes 2.6 times the flop's energy. It reaches Q in 54% of
the flop's time at typical and 57% at slow, so its E x D is 1.05 times the flop's at typical and
1.10 times at slow. Its peak VDD current is 1.45 times the flop's at typical and 1.44 times at
slow. Each flop is timed from the twin of its own D pin. The report gives how far each twin
crosses after its pin where the pin lies 100 ps or more before the clock edge: within 0.4 ps for
the latch, and 3.6 ps at typical and 6.1 ps at slow for the flop, whose D-Q therefore reads up to
0.6% short.

`tests/crosscheck/test_compare.py` holds E x D at typical to the product of the reported energy
and D-Q, and the clock pin energy of each flop within 20% of C V^2: with the reported CLK
capacitance, with the typical Liberty's CLK rise capacitance for the latch (8.63 fF, 93.9 fJ
against 85.40 fJ), and with the oxide capacitance of the flop's two CLK gates from the kit's
model cards for the flop. It also holds the DB driver's energy within 20% of two DB rises in
20 cycles, each taking C V^2 of the Liberty's DB capacitance and the bench's 1.5 fF of wire
(8.59 fJ against 10.09 fJ, which also holds the driver's own drain and crowbar charge). On the
schematic with the wiring estimate (`test_comparison_flop`,
`make crosscheck` of 2026-12-24) the flop read 679.1 ps and 283.7 fJ at typical, before the
clock pin's and the DB driver's energy were counted.

## Re-design

After extraction, in the block's arrangement, the starting sizing missed `dq_min_typ` and `dq_min`
by about 80 ps and setup at typical by 8 ps (*Design review of the plan*, B6 and E1). The
re-design kept the paper's structure and one hvinv_x1 making DB, and looked for the time inside
the latch. The rows came first and the area goal gave way. The search and the variants were timed
from the bench's reference of that time, whose twins carried the pins' charge with the pass
device opening and crossed 42 to 68 ps after the D pin on the chosen sizing. Their D-Q reads short
and their setup early by about that much, and they were not run again. The chosen sizing's
figures on the present reference are under Results after extraction.

### Search on the schematic

The search (`swale/dptpl/search.py`) runs each variant's schematic, written from the device table,
with the extraction's wiring on each net of the starting layout, in the block's arrangement at both
corners, 101 offsets in 10 ps steps. One lever at a time, its first pass (2026-12-23) read:

| variant | change from the start | typical | slow |
|---|---|---|---|
| start | none | 349.3 | 562.4 |
| pass_2 | MN7 and MN8 of two fingers | 330.8 | 526.2 |
| pass_b2 | MN8 of two fingers | 332.1 | 549.9 |
| cross_030 | MP7 and MP8 0.30 um | 337.3 | 569.5 |
| driver_p3 | MP6 of three fingers | 341.0 | 543.3 |
| q_p3 | MP14 of three fingers | 346.5 | 582.3 |
| q_n3 | MN14 of three fingers | 390.5 | 634.7 |
| qb_n1 | MN13 of one finger | 415.5 | 676.5 |
| keep_060 | keepers 0.60 um | 382.7 | 654.0 |
| pass_045 | MN7 and MN8 0.45 um | 389.4 | 628.3 |

D-Q in ps. The schematic keeps the kit's modelled gate overlap that the extraction trims, so it
reads 20 to 40 ps above the extracted netlist. Only a second pass finger gains at both corners.
A stronger output inverter or keeper loads A or B and the pins, and a weaker one drives the 25 fF
late. A wider cross-coupled pMOS slows B's fall, and a narrower one gains a little at typical. A
driver pMOS of three fingers opens the pulse earlier at slow.

### Drawn and extracted variants

The best combinations were drawn by the generator, checked with the kit's DRC, LVS and LEF rules
and extracted by signoff in a folder of their own, and run in the bench at both corners
(`python -m swale.dptpl.variant`, which writes `build/variants/variants.tsv`; the runs of
2026-12-23 below). D-Q in ps, block's arrangement unless marked balanced, hvinv_x1 from the
library's own extraction.

| variant | change from the start | nMOS / pMOS fingers | sites | typical | slow | balanced, typical / slow | setup typ / slow | hold typ / slow |
|---|---|---|---|---|---|---|---|---|
| start, hand layout | none | 18 / 15 | 20 | 327.4 | 527.0 | 242.5 / 396.5 | -91.7 / -120.6 | 330 / 490 |
| start | none | 18 / 15 | 19 | 324.4 | 520.3 | 241.4 / 391.2 | -92.3 / -122.0 | 340 / 490 |
| pass_b2 | MN8 two fingers | 19 / 15 | 21 | 307.9 | 491.7 | 233.5 / 369.5 | -96.0 / -143.5 | 330 / 490 |
| pass_2 | MN7, MN8 two fingers | 20 / 15 | 23 | 310.3 | 494.8 | 208.7 / 348.7 | -106.9 / -147.8 | 350 / 520 |
| m_pass_cross | pass_2, MP7 and MP8 0.30 um | 20 / 15 | 23 | 304.0 | 482.8 | 216.6 / 370.9 | -107.5 / -153.2 | 350 / 510 |
| m_pass_drv_cross | m_pass_cross, MP6 three fingers | 20 / 16 | 23 | 302.3 | 476.9 | 209.0 / 357.1 | -106.5 / -148.8 | 360 / 520 |
| m_pass_drv_cross_qp3 | m_pass_drv_cross, MP14 three fingers | 20 / 17 | 24 | 313.2 | 509.6 | 236.9 / 403.1 | -101.8 / -144.8 | 360 / 520 |
| r_qn3 | m_pass_drv_cross_qp3, MN14 three fingers | 21 / 17 | 25 | 292.4 | 492.1 | 208.3 / 358.2 | -104.3 / -145.6 | 360 / 530 |
| **m_passb_drv_cross** | MN8 two fingers, MP6 three, MP7 and MP8 0.30 um | 19 / 16 | 21 | **298.9** | **497.5** | 225.4 / 378.1 | -102.3 / -142.2 | 340 / 490 |

The first row is the hand-drawn layout that the generator replaced (`signoff run` of 2026-12-23
before the re-design). Every variant captures data 100 ps after the edge at both corners.

m_passb_drv_cross is the chosen sizing. It is the fastest at typical but one (r_qn3, four sites
wider and 5 ps slower at slow), within 21 ps of the fastest at slow, and on that reference it
met setup at both corners. A second pass finger on D as well (m_pass_drv_cross) gains 21 ps at slow for two more
sites, but it raises D's Liberty capacitance from 3.68 to 5.50 fF at slow (`make lib` of that
sizing, 2026-12-23). One hvinv_x1 then drives a latch unit, with the 1 fF margin, to 289.0 ps
against the block's 240 ps fanout target, 49 ps over (`python -m swale.block unit` on that
Liberty, 2026-12-23). The chosen sizing leaves D's pass device as it was.

No variant meets `dq_min_typ` (250 ps) or `dq_min` at slow (450 ps). The least figures tried are
292.4 and 476.9 ps. Where the time goes shows why. The output inverter charging 25 fF takes more
than half of the D-Q, and every finger added to it loads B, so its own stage shortens while B's
fall lengthens. DB's inverter and the pass device against the cross-coupled pMOS take the rest,
and the block keeps one hvinv_x1 there. With balanced drive the chosen sizing reads 284.7 ps at
typical (Results after extraction), also over the bound.

## Layout

The cell is a gate matrix of two rows on the double-height template, generated from the device
table. The chosen sizing takes 21 double-height sites, 10.08 x 7.56 um (76.2048 um2), against the
specification's goal of sixteen (58.0608 um2). VSS runs on both outer rails and VDD on the middle
one. Each row has its nMOS band at its VSS rail and its pMOS band at the middle rail.

| row | columns, left to right | wiring levels in the gap |
|---|---|---|
| lower | delay inverters 3 and 2 sharing a source; inverter 1; the first NAND stack; the dck link; the second NAND stack; the driver | c3 at 1.40 um on Metal1, hopping on Metal2 over what blocks it; c2 split over 1.40 and 2.20 um; c1, CLK and dck at 1.80 um; dclkb at 2.20 um; CLK's second NAND gate tied by poly at 1.335 um |
| upper | QB's inverter; keeper MN10; keeper MN9 with MP7; A; pass MN7 and D; the dck link; DB and pass MN8; B; keeper MN11 with MP8; keeper MN12; Q's inverter | A at 1.80 um, B at 2.20 um, each reaching past the other's strap on a poly arm; dck a poly bar at 1.40 um; dclkb at 0.52 um, between the nMOS band and the VSS rail |

Levels are row coordinates from the row's own VSS rail. Each column is a gate or a diffusion
contact in each band, set as close to the one before as the rules allow, so a group of more
fingers takes more columns and moves the rest along. A device narrower than its band sits at the
band's gap side. An output with several drains joins them at 1.40 um. dck and dclkb cross the
middle rail on poly 0.13 um wide through gaps in the ntap row, and each jogs under the ntap row of
each side to a crossing that both rows leave clear, so the rows are placed apart. No Metal2 comes
near a rail, where a block's power grid drops its via stacks (*Design review findings*, D1), and
the LEF lists the Metal2 and Via1 as obstruction.

The generator refuses, with the device group named, a finger wider than its band, a pass device
of three fingers (two data contacts it does not join), a NAND of other than two stacks, and a
delay chain of more than one finger an inverter. Its own check stops the drawing where two nets'
shapes come closer than the spacing rule, and signoff's DRC, LVS, LEF and abutment checks judge
every drawn cell.

### Width

The upper row sets the width. The start's 18 nMOS fingers took 19 sites in the generated layout
against 20 in the hand layout, because the links no longer have to align the rows. The chosen
sizing's second finger on MN8 and third on MP6 add two sites. Pin access on the chosen layout
(`python -m swale.pinaccess lef/hvdptpl_x1.lef`, 2026-12-23) keeps 7 of 21 vertical Metal2
tracks free across the cell, against 5 of 20 in the hand layout, because A and B cross each
other's straps on poly and c3 hops on Metal2 only where it must. Q and QB have two or more clear
crossings, and CLK, D and DB one each (*Design review findings*, D2 and D3).

## Results after extraction

signoff runs the bench on the netlists that `signoff extract` writes, the latch's and hvinv_x1's.
The table is the chosen sizing on its generated layout (`signoff run signoff/swale.toml` of
2026-12-24 for the block's arrangement, whose rows equal those of `make lib`'s own sweep, and
`make crosscheck` of the same day for the balanced columns).

| row | bound | typical, block | slow, block | typical, balanced | slow, balanced |
|---|---|---|---|---|---|
| dq_min_typ, dq_min (ps) | <= 250 typical, <= 450 | 342.5 | 561.9 | 284.7 | 457.8 |
| setup (ps) | <= -100 | -57.2 | -75.6 | -106.9 | -162.6 |
| capture | >= 1 | 1 | 1 | 1 | 1 |
| hold (ps) | <= 600 | 290 | 420 | 290 | 430 |
| energy_cycle (fJ) | printed | 535.1 | 431.5 | 534.6 | 431.3 |
| peak_idd (mA) | printed | 0.687 | 0.389 | 0.703 | 0.400 |
| charge_rise (fC) | printed | 111.4 | 80.3 | 111.7 | 80.9 |
| charge_fall (fC) | printed | 50.7 | 63.5 | 50.3 | 62.9 |

The rows are judged in the block's arrangement. There the latch misses `dq_min_typ` by 93 ps,
`dq_min` at slow by 112 ps and setup by 43 ps at typical and 24 ps at slow, and meets capture
and hold at both corners. No bound moved. The least D-Q lies at +80 ps at typical and +110 ps
at slow, where the pulse has just opened, and the 2% plateau starts 23 and 34 ps before it. The
balanced arrangement is 58 ps faster at typical and 104 ps at slow. The re-design costs 38.8 fJ a cycle at
typical (535.1 against 496.3 fJ) and 11.7 fC on the rising clock edge; the study did not split
that energy by device.

Window from D and settled CLK->Q of each data sense, in the block's arrangement (`make lib`'s
sweep of 2026-12-24, `build/dptpl/CORNER/figures.txt`):

| figure | typical, rising D | typical, falling D | slow, rising D | slow, falling D |
|---|---|---|---|---|
| setup by the 2% rule (ps) | -57.1 | -70.8 | -75.6 | -73.7 |
| last captured offset (ps) | 140 | 140 | 190 | 190 |
| hold (ps) | 150 | 290 | 200 | 420 |
| settled CLK->Q (ps) | 389.3 (Q rise) | 364.2 (Q fall) | 594.2 (Q rise) | 583.5 (Q fall) |
| settled CLK->QB (ps) | 396.0 (QB fall) | 389.0 (QB rise) | 630.7 (QB fall) | 591.8 (QB rise) |

`make lib` finds data 100 ps after the edge captured up to a CLK transition of 772.2 ps at
typical and 1171.6 ps at slow (`make lib` of 2026-12-24). Both lie past 0.64 ns, the last clock
slew of the latch's own tables, so the Liberty gives CLK a `max_transition` of 640 ps at both
corners rather than a slew its tables do not reach.

Rising data sets the setup at typical. With balanced drive Q rises 372.7 ps after CLK at typical
and 566.4 ps at slow, so the block's arrangement adds 16.6 ps and 27.8 ps to a rising Q (*Design
review of the plan*, B9). A late rising D stops reaching the latch at +150 ps at typical in the
block's arrangement and at +230 ps with balanced drive, a late falling D only at +290 ps in
both, because it can pull back the rise that the edge has started before Q crosses.

The figures of the study that are not rows, from `make crosscheck` of 2026-12-24:

| figure | typical, schematic | typical, extracted | slow, schematic | slow, extracted |
|---|---|---|---|---|
| plateau within 2% (ps) | 54.7 | 42.5 | 93.5 | 67.0 |
| setup at 5 ps steps (ps) | -50.7 | -57.3 | -80.6 | -75.4 |
| largest capturing CLK transition (ns) | 1.28 | 0.64 | 1.28 | 0.64 |

The schematic column is the study's run with the wiring estimate of 1.5 fF. After extraction
the latch captures data 100 ps after the edge up to a CLK transition of 0.64 ns at both corners
among the Liberty's slew indices, and `make lib`'s bisection places the limits at 772.2 and
1171.6 ps. A slow CLK edge shortens the pulse, and the extracted pulse nets carry more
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
each. D-Q grows by 7 ps at typical and 15 ps at slow over the schematic with no wiring, from the
wiring on A, B and the outputs. Hold moves by 30 to 40 ps, between the study's cases of no wiring
and 1 fF a net, and setup at typical 12 ps earlier than with no wiring. The extracted netlist runs the kit's models with `pre_layout=0`, which trims the
modelled gate overlap that the schematic runs keep, so part of the wiring is offset there (the
README's Characterisation section gives the size of that effect on hvinv_x1).

A hand figure for node A checks Magic's number: the net's poly outside the gates, Metal1 and
Metal2, each by its area and perimeter with the kit's substrate capacitance per area and per
length from its Magic extraction rules, plus the overlaps with other nets' poly and Metal1
(`tests/crosscheck/test_latch_wiring.py`, record in `build/study/dptpl/wiring_a.txt`). It gives
1.50 fF against Magic's 2.42 fF. The hand figure leaves out the sidewall coupling between
neighbouring lines (0.65 fF to B alone), so the test accepts a ratio of 0.5
to 1.0, which a doubled or halved extraction leaves.
