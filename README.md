# SWALE

SWALE is a small 3.3 V standard-cell library for IHP SG13G2, made for control logic placed
beside RF and analog blocks. Every cell uses the kit's thick-oxide devices `sg13_hv_nmos` and
`sg13_hv_pmos` and runs from one 3.3 V supply, so a 3.3 V block needs no level shifters. The
library's flop is a differential pass-transistor pulsed latch.

## Commands

```
make        # builds the library: GDS, LEF, extracted netlists, Liberty and Verilog views
make test   # unit tests, a rebuild of every drawn cell, the noise report, the comparison flop and the
            # datasheets, the routed blocks, and signoff run of both configurations
```

`make` creates the Python environment in `.venv` on first use. `make test` prints the open
items of `signoff/pending` at the end and fails when a stage fails or sign-off ends in FAIL or
ERROR. It also prints, for each stage (unit tests, build and extraction, characterisation, the
blocks, sign-off), its wall time beside the plan's budget and the number of ngspice decks it
wrote under `build/`. The times are reported and never fail the run, because machines differ
by a factor of about 1.7; the cost is held by counts of sweep points, bisection steps and decks.

## Tools

The following must be on PATH: `python3` (3.11 or later, with `venv`), `make`, `patch`, `git`,
`klayout`, `magic`, `netgen`, `ngspice`, `sta` (OpenSTA), `yosys`, `openroad`, `iverilog`, `vvp`
and `signoff`. The kit is read from `$PDK_ROOT/ihp-sg13g2`, and OpenROAD-flow-scripts from
`$FLOW_HOME`, which also needs GNU `time`. On Debian, `apt-get install make patch git python3-venv` gives the first
four; `.ci/run` installs them when it runs as root.

`signoff` is the project's sign-off tool. It judges the built views with the kit's KLayout
DRC deck, Magic and netgen LVS, extraction and fresh ngspice runs. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is listed in
`signoff/pending` with its reason. The locked part of the specification,
`signoff/swale.limits.toml`, is a copy that must stay equal to the locked original.

## Python packages

The rule values come from the PDKMaster technology of `c4m-pdk-ihpsg13g2`. Layouts are drawn
with the `klayout` Python module, because the layout that c4m-flexcell gives on this row fails
the kit's DRC deck (`make flexcell-trial` repeats that run). The packages are pinned in
`pyproject.toml`, and every package the plan names is served by PyPI. matplotlib composes the
PDF pages of the datasheets. numpy is pinned at the version that PDKMaster's requirements
resolve to, since the latch bench's figures (`swale.dptpl`) import it.

## Cells

| cell     | function | sites | area, um2 | goal, um2 | drawn by   |
|----------|----------|-------|-----------|-----------|------------|
| hvinv_x1 | Y = !A   | 3     | 5.4432    | 7.26      | klayout.db |
| hvaoi21_x1 | Y = !((A1 & A2) \| B1) | 6 | 10.8864 | 12.7008 | klayout.db |
| hvtap    | ties     | 2     | 3.6288    | 3.63      | klayout.db |
| hvfill   | filler   | 1     | 1.8144    | 1.8144    | klayout.db |
| hvdptpl_x1 | pulsed latch, Q = D, QB = !D | 21, double | 76.2048 | 58.0608 | klayout.db, generated from its device table |

The goals are the specification's maxima (`signoff/swale.limits.toml`). hvfill's goal is exactly
one 0.48 x 3.78 um site. hvdptpl_x1 misses its goal of sixteen double-height sites by five, and
`doc/dptpl.md` gives the reason.

hvdptpl_x1 departs from the other cells in two ways. Its nets dck and dclkb cross the middle VDD
rail on poly, through two gaps in the ntap row inside the cell; the edge sites keep their tap
contacts, so abutment is unchanged. Its net c3 hops on Metal2 in the lower row's gap between the
nMOS and pMOS bands, never over a rail, where the power grid's via stacks land. The LEF lists that
Metal2 and its Via1 as obstruction, and the pins are on Metal1 as in every other cell.

The row is 3.78 um high on a 0.48 um site (`template/swale_hv.toml`). The other cells of the
first release are listed in `signoff/pending` until they are drawn.

## The latch

`cells/hvdptpl_x1.cdl` is the differential pass-transistor pulsed latch, held equal to its device
table `swale/dptpl/devices.py`, from which `swale/cells/dptpl.py` generates its double-height
layout (the gate-matrix engine is `swale/cells/matrix.py`), and `doc/dptpl.md` is its sizing and layout study. signoff runs
the latch's specification rows on the netlist that `signoff extract` writes from the layout
(`signoff sim signoff/swale.toml dptpl --schematic` gives the schematic's figures). The bench
`benches/dptpl.sp` drives the latch as a block does, D from an hvinv_x1 and DB from D through a
second hvinv_x1, sweeps the data offset against the clock, and runs 20 cycles at 20% data
activity. Each data edge is timed at the earlier of two twin drivers that carry the D and DB pin
capacitance of that edge's sense and no latch. The deck takes that capacitance with the clock held
low, the pass device off, which is what a pin carries before a clock edge opens it, so the twin
crosses where the pin does while the latch has not yet touched the pin. `make crosscheck` holds
the two within 5 ps wherever the pin crosses 100 ps or more before the edge. Its post step, `python -m swale.dptpl post`, reads
the waveforms and prints the specification's figures, and for each data sense the window from D
(setup by the 2% rule, last captured offset, hold) and the settled CLK->Q and CLK->QB. `python -m swale.dptpl sweep --corner CORNER --schematic --out
DIR` runs the same deck outside signoff, split over `SWALE_JOBS` ngspice processes, with a wiring
estimate of 1.5 fF on every net inside the cell, or on given netlists with `--netlist`.
`--balanced` drives each pin from its own hvinv_x1 with complementary sources that cross together,
the arrangement of the paper, whose figures are reported and not judged.
`make crosscheck` runs the study's cases on the schematic and on the extracted netlists
(`tests/crosscheck/test_dptpl_bench.py`) and writes their figures into `build/study/dptpl/`.
`cells/hvtgff_x1.cdl`, a master-slave D flop for the comparison, is run by the same bench.
It is no release cell. `make compare` draws its layout (`swale/cells/tgff.py`), extracts it and
judges it alone with `signoff/compare.toml`, an analog configuration with DRC, LVS, extraction,
a capture row and the comparison figures as stretch rows. `make comparison` runs both flops on their
extracted netlists through the latch bench at both corners and writes `build/compare/report.txt`
and `build/compare/compare.tsv`, which the latch's datasheet reads; `doc/dptpl.md` gives the
table. `make test` runs `signoff run` on both configurations and fails if either fails.

## Characterisation

`make lib` writes `build/lib/swale_hv_<corner>.lib` for the two corners of the specification
(`typ_3p30V_25C`, `slow_3p00V_125C`), and `make` copies them to `lib/`. The netlists are the
ones that `signoff extract` writes into `build/extracted/`, which signoff simulates too. Each
ngspice run is one job in its own folder under `build/char/<corner>/`, with one thread, and
`SWALE_JOBS` workers (default: the number of cores) share a fixed job list. A job whose
simulation or measure fails stops `make lib` with the path of its deck and leaves no Liberty.

| figure | how it is taken |
|--------|-----------------|
| delay, transition | straight-ramp input, delay at 50%, transition 20% to 80% with `slew_derate_from_library : 1`, NLDM tables of 7 input transitions by 7 loads (`swale/char/grid.py`) |
| side inputs | one `when` arc a side state, and an arc without `when` that holds the slowest state at every entry |
| internal power | energy from VDD over each output edge, less leakage and, on a rising output, the load's C V^2 |
| pin capacitance | charge from the input's source over its own ramp, divided by the swing, worst side state; the rising ramp gives `rise_capacitance` and the falling one `fall_capacitance`, and `capacitance` is the larger |
| leakage | power from every source at an operating point, for every input vector |

The pin capacitance leaves out the charge that the output's swing pulls through the gate-drain
overlap after the input ramp has ended, because a driver has finished its edge by then and that
charge does not slow it. On hvinv_x1 at typical the whole window gave 3.07 fF and the ramp gives
2.66 fF rising and 2.61 fF falling. `make crosscheck` holds the hvinv_x1 figures to an AC run
with the overlap term by hand.

### The latch in Liberty

`swale/dptpl/latch.py` characterises hvdptpl_x1 in the same `make lib` run, both corners side by
side, because its CLK `max_transition` is the least over the corners. That run is
`python -m swale.dptpl lib`, which characterises the other cells through `swale.char` and
writes the Liberty with the latch's group and table templates from `swale/dptpl/lib.py`. D and
DB are straight complementary ramps that cross 50% together, which is how signoff drives the pair
it is told of in `signoff/swale.toml` (`legal = "D ^ DB"`). The cell is an `ff (IQ, IQN)`
clocked on CLK with `next_state : "D"`; Q is IQ, QB is IQN, and DB carries D's constraints with
the senses exchanged.

| figure | how it is taken |
|--------|-----------------|
| CLK->Q, CLK->QB | data long settled, 7 CLK transitions (0.03 to 0.64 ns) by the 7 loads |
| setup, hold | bisection on the data-to-clock offset, 3 x 3 tables of CLK transition (0.03, 0.2, 0.6 ns) by data transition (0.03, 0.16, 0.32 ns) at 25 fF; the first entry of a table searches -1.2 to +1.2 ns (hold -0.6 to +1.2 ns) in 12 steps, every other entry +-100 ps around its neighbour's result in 8 steps, and both ends of every window are run first, so a window with no boundary stops `make lib` |
| pass | Q and QB reach their new rails within 10% of the swing and stay there until the run ends 2 ns after the edge, and neither CLK->Q nor CLK->QB has grown by more than 10% over its settled value |
| Liberty setup | minus the last passing offset, plus 10% of the settled CLK->Q (the larger output); data placed at that setup is stored, but Q and QB may still be later than the CLK->Q tables, which keep the settled values |
| Liberty hold | the first passing offset |
| `min_pulse_width_high`, `_low` | least CLK high or low time (50% to 50%) that still passes, at 0.03 ns CLK transition; where the narrowest pulse the ramps can form passes, that width is written |
| CLK `max_transition` | largest CLK transition at which data 100 ps after the edge is still captured in the block's arrangement (the latch bench at that one offset, D from an hvinv_x1 and DB from D), by bisection on a log scale over 0.03 to 2.56 ns in 8 steps; the least over the corners goes into every corner's Liberty |
| D, DB capacitance | charge from the pin's source over its own 0.06 ns ramp, with the ramp centred in the pulse on the internal net dck, so the pass device is on |
| CLK capacitance, energy | CLK's charge over its ramps; the energy of a clock edge that stores nothing goes to CLK's `internal_power`, and the rest of a storing edge is shared by the Q and QB arcs, less leakage and the charged load's C V^2 |
| leakage | the mean over CLK, D and the stored value, each from an operating point with every inner node guessed |

The CLK->Q and CLK->QB tables hold with D and DB from ideal sources, and the latch is slower as a
block drives it (D from an hvinv_x1, DB from D through a second one), so a block's STA must derate
its cell delays late, as *Block flow*, Timing, gives.

D and DB have a `max_transition` of 0.32 ns, the end of the constraint tables' data index, so
OpenSTA never extrapolates a constraint along that axis.

A block makes DB from D through one hvinv_x1, and OpenSTA checks each pin on its own. `make lib`
first runs the latch bench in that arrangement at both corners
(`build/dptpl/<corner>/figures.txt`). Where the per-pin setup or hold, with hvinv_x1's delay at
DB's Liberty load, enforces less than the bench's window from D, the characteriser raises that
table by the shortfall and says so in a comment in the Liberty. STA's D arrives later than the
bench's reference, because the Liberty's D capacitance is taken with the pass device on, so the
bench's hold is moved later by hvinv_x1's delay at that capacitance less its delay at the bench's
before it is compared. `python -m swale.dptpl.arrangement`
then checks the written Liberty for each corner and data sense, writes
`build/lib/arrangement.txt`, and stops `make lib` when any sense falls short.

signoff measures D's capacitance with CLK low, so the pass device is off, and reads about a
ninth of the Liberty's figure. That item is open in `signoff/pending` with a reason that starts
with `tool:`, and `tests/crosscheck/test_data_capacitance.py` holds the Liberty's figure to a
second simulation in which dck is held at VDD.

The Verilog `specify` delays are the typical Liberty's values at 0.16 ns input transition and
25 fF, for the latch at 0.1 ns CLK transition and 25 fF, with `$setuphold` at the middle of the
constraint tables and `$width` from the pulse widths. `make crosscheck` compares the hvinv_x1 input capacitance, leakage and one internal-power
entry with hand calculations and separate ngspice decks.

Each corner also gets `swale_hv_<corner>_min.lib`, in which every delay and output transition
is the least over the side-input states and, for hvaoi21_x1, also over A1 and A2 switching
together, as they do where the block uses it as a NOR2. Its constraints, capacitances, power and
latch are the main Liberty's. `make block-sta` reads it for minimum paths. `make lib` also writes
`build/lib/swale_hv_<corner>_joined.txt`, the delay tables of A1 and A2 switching together,
with which `make block-sta` lengthens the maximum paths through an hvaoi21_x1 used as a NOR2.

The LEF gives each input pin its gate area from the schematic and each pin that reaches
diffusion its diffusion area, traced on the layout. `python -m swale.pinaccess LEF...` counts
each signal pin's clear track crossings and free Metal2 escapes, and each cell's free vertical
Metal2 tracks.

## The noise report

`make noise` writes `build/noise/report.txt` (and the same rows in `build/noise/noise.tsv`): for every drawn cell on its extracted netlist, each
input edge (each clock edge of the latch, capturing and quiet apart) with its peak VDD current,
the charge drawn from VDD in the edge's window and dI/dt, the 10% to 90% slope of the hump that
holds the peak from the valley before it, at a fixed 1 ps step. The template's `[noise]` corner
is judged against its budget (2.0 mA, 40 mA/ns), and the slow corner is reported with none. A
cell over a budget is printed as a miss and must stand in `signoff/pending` as
`swale-noise:CELL`; `make test` runs it, and a run that cannot finish fails. `doc/noise.md`
gives the method, the tables of both corners and the second calculations.

## Datasheets

`make datasheets` writes one page for every drawn cell: `doc/datasheets/<cell>.md`, which is
committed, and `build/datasheets/<cell>.pdf`, the same page with a picture of the layout drawn by
KLayout in the kit's layer colours. Every figure is read from the committed Liberty and LEF, the
kit's LEF, the noise report of `make noise` (`build/noise/noise.tsv`) and, for the latch, its
comparison with hvtgff_x1 (`build/compare/compare.tsv`); each page names its files. Delays,
transitions and energies are the table entries at 0.16 ns and 25 fF, and setup and hold the
entries at 0.2 ns on CLK and 0.16 ns on the data pin. A value that is not an entry of the
table's own index is refused, never interpolated. The target runs `make noise` first unless
`SKIP_BUILD` is set, and never rebuilds the Liberty. It fails, naming the file, when an input
is missing or cannot be read. signoff's `rebuilt` check holds the committed pages equal to the
ones in `build/datasheets/`, so a run to be judged by it must leave `doc/datasheets/` alone:
`make datasheets DATASHEET_DOC=` writes the pages without copying them.

Each SWALE cell is set beside the kit's cell of the same function (`sg13g2_inv_1`,
`sg13g2_a21oi_1`, `sg13g2_fill_1`), for area alone, since the kit's cells use its thin-oxide
devices. The kit has no tap cell. For the latch the kit has neither a pulsed latch nor a flop
without a reset, so `sg13g2_dfrbp_1`, its rising-edge flop with both outputs, is set beside it.

## The block

`make block` places and routes `spi_regs`, an SPI-programmed bank of eight 8-bit registers
(`flow/designs/spi_regs/`), with the central cells alone, and `make block-sta` times it at both
corners with its parasitics. Another design is taken with `BLOCK_SOURCE=FOLDER`, whose
`config.mk` names its RTL, SDC, clock port and asynchronous endpoints, and each design writes
under `build/block/<folder name>/`. `make test` also takes `tests/cases/pwm8/`, a PWM generator
written for that test, through both. `flow/README.md` describes the platform, the project's own
synthesis, clock tree and hold padding, and the flow steps left out for want of a buffer.
signoff's `routed` check runs DRC and LVS of spi_regs's final GDS in `build/block/spi_regs/`.

The extracted netlists run the kit's models with `pre_layout=0`, which shortens the modelled
gate overlap on the understanding that extraction adds it back, but Magic's netlist holds only
the wiring capacitance. On hvinv_x1 at typical the rising pin capacitance is 2.66 fF, against
3.41 fF with `pre_layout=1` on the same netlist, so every input capacitance may be up to about
a fifth low. For the same reason the cell delays are optimistic, the latch's the most. No run of
the project measures that shortfall.
