# Block flow

The routed block `spi_regs` (`designs/spi_regs/`) is built from the central cells alone
(hvinv_x1, hvaoi21_x1, hvdptpl_x1, hvtap and hvfill) with OpenROAD-flow-scripts from
`$FLOW_HOME` and the platform in `platform/`. `make block` synthesises it, runs the flow and
checks the placement; `make block-sta` times the routed block at both corners.

## Design folders

A design is a folder with an OpenROAD-flow-scripts `config.mk`, its RTL and its SDC. Besides the
flow's own keys (`DESIGN_NAME`, `VERILOG_FILES`, `SDC_FILE`, `DIE_AREA`, `CORE_AREA`) it sets two
that `swale.block` reads with GNU make, as the flow would.

| key | value |
|---|---|
| `SWALE_CLOCK_PORT` | the one clock port, the root of the inverter clock tree |
| `SWALE_ASYNCHRONOUS` | patterns of the synchronisers' first-flop pins, which alone may go untimed; set and empty where the design has none |

A key that is not set in the file, a name that is not one word and a file that is missing each
stop `make block` with the key named. `make block BLOCK_SOURCE=FOLDER` takes any such folder
(default `designs/spi_regs`) and writes everything under `build/block/<folder name>/`.
`tests/cases/pwm8/` is the second design, an 8-bit PWM generator written for the test, with
clock port `pclk`, no asynchronous input and its RTL in two files. `make test` runs both through
`make block` and `make block-sta` (`make blocks`).

## Platform

`platform/config.mk` names the kit's technology LEF and KLayout technology under `$PDK_ROOT`, the
RC tables and OpenRCX rules of the kit's installed flow platform (`platform/setRC.tcl` sources
them), and the library's own LEF (`lef/`), Liberty (`lib/`) and GDS (`build/gds/`). Nothing of
the installed platform is copied. A missing file stops make at once with its name, and
`swale.block.flow` also refuses a LEF, Liberty or GDS that it cannot read or that is not of its
kind before the flow starts. `PLATFORM` stays `ihp-sg13g2`, so that the flow takes the kit's
KLayout layer map for the GDS.

| item | value |
|---|---|
| sites | `swale_hv` (0.48 x 3.78 um), with `swale_hv_dbl` (0.48 x 7.56 um) as an additional site |
| tracks | Metal1, Metal3, Metal5 horizontal, pitch 0.42 um, offset 0.21 um; Metal2, Metal4 vertical, pitch 0.48 um, offset 0.24 um |
| rows | alternate R0 and MX from the core's lower edge, which has a VSS rail |
| power | Metal1 follow-pins (0.44 um) on every rail, Metal4 and Metal5 straps, VDD and VSS only |
| taps | hvtap in a checkerboard (`tapcell -distance 15`) |
| fill | hvfill in every gap |
| routing | Metal2 to Metal5 |

Rows that share a rail must sit on the core's 0.48 um grid, or the tap contacts of the two rows
miss each other (rules Cnt.b, CntB.a1 and CntB.b). A gap of one to three sites between cells is
illegal, because it breaks pSD.b, TGO.e or NW.b, so the one-site hvfill fills every gap. The
latch stands on a row pair whose outer rails are VSS, which the double-height rows give.
`swale.block placement` checks all of these on the final database, and also that every site lies
within 20 um of an hvtap in its own row or the row sharing its NWell (rules LU.a and LU.b),
along x plus along y.

## Synthesis

`swale.block synth` runs Yosys (`scripts/synth.tcl`). Every flop is legalised to a plain
positive-edge flop, since the latch has no set, reset or enable. ABC maps the logic with
`abc -g AOI3,NOR`, and `scripts/map_cells.v` turns `$_AOI3_` into hvaoi21_x1, `$_NOR_` into
hvaoi21_x1 with A1 and A2 joined, and `$_NOT_` into hvinv_x1. `abc -g AOI3` alone stops on an
assertion in ABC's mapper (`Nf_ManCutMatch`), because its gate list then has no two-input gate.
Each flop becomes hvdptpl_x1 with one hvinv_x1 making DB from D, kept from optimisation. The
netlist may hold no other cell and no constant.

The library has no buffer yet, so the project's own step then inserts, in this order:

1. the clock tree, a balanced tree of hvinv_x1 of even depth, with the fanout at each level
   chosen from the slow corner's Liberty so that the inverter's slower transition stays within
   0.75 of the latch's CLK `max_transition`;
2. a tree of hvinv_x1 on every net whose driver misses 0.75 of its loads' `max_transition` at
   the slow corner (a latch's D and its DB inverter stay on one leaf, as do A1 and A2 of a NOR);
3. hold padding, pairs of hvinv_x1 ahead of a latch's D and its DB inverter, until OpenSTA gives
   every latch 150 ps of hold slack at both corners before placement. Hold is tighter at the
   typical corner than at the slow one, so both are used.

The trees load a latch's D and DB with their Liberty capacitance, the larger edge, plus a margin
of 1 fF (`DATA_MARGIN_PF`), because the Liberty's figure is taken at a faster data edge than the
trees give (*hvdptpl_x1 sizing and layout study*, Data pin capacitance). Every latch's D is driven
by one hvinv_x1, from logic, a tree, hold padding or the input port's driving cell, so before the
trees are built the step checks one latch unit. The unit is D with the margin, the input of the
hvinv_x1 that makes DB, and 2 fF of wiring for each of the two. One hvinv_x1, its input at the
target transition, must drive it within 0.75 of D's `max_transition`, which is 240 ps at slow.
When it cannot, synthesis stops and names the excess in ps and the capacitance that the unit must
lose. `python -m swale.block unit` gives the same figures for any slow Liberty. Those below are
from `python -m swale.block unit --liberty lib/swale_hv_slow_3p00V_125C.lib` of 2026-12-23, and
without the margin from the same function with the margin set to zero.

| latch unit at slow | without the margin | with the margin |
|---|---|---|
| load | 10.185 fF | 11.185 fF |
| hvinv_x1 transition | 237.3 ps | 255.1 ps |
| against 240 ps | 0.151 fF to spare | 15.1 ps past, 0.849 fF too much |

With the present Liberty no tree can help, since the unit does not fit a single hvinv_x1 and
cannot be split, so synthesis of spi_regs stops at this check until the latch's D comes down.
Before the margin the same command gave the netlist whose figures are under Results (`python -m
swale.block synth` as `make block` runs it, for `flow/designs/spi_regs`, 2026-12-23).

Synthesis stops when OpenSTA, before placement, still reports a `max_transition`,
`max_capacitance` or fanout violation, and when a latch's D is driven by anything but hvinv_x1
or an input port.

The inputs `rst_n`, `sclk`, `cs_n` and `mosi` are asynchronous and enter through two flops. Their
first flops are the only endpoints allowed to go untimed.

## Steps left out

Each of these needs a buffer or a tie cell, which the central cells lack.

| step | what stands in |
|---|---|
| synthesis in the flow (`abc` with the Liberty, `hilomap`) | the project's synthesis, given as `SYNTH_NETLIST_FILES`; the design drives no constant |
| tie fan-out repair in the floorplan | none needed (`SKIP_REPAIR_TIE_FANOUT`) |
| setup repair in the floorplan | `remove_buffers`, which finds none (`REMOVE_ABC_BUFFERS`) |
| port buffering and timing-driven global placement | left out (`DONT_BUFFER_PORTS`, `GPL_TIMING_DRIVEN = 0`) |
| `repair_design` after global placement (`3_4_place_resized`) | the fanout trees above; the placed database is carried over unchanged |
| clock-tree synthesis and its hold repair (`4_1_cts`) | the inverter clock tree and hold padding above; the placement is carried over |
| repair after global routing and antenna repair | left out (`SKIP_INCREMENTAL_REPAIR`, `SKIP_ANTENNA_REPAIR*`); the library has no diode, and `check_antennas` still runs after detailed routing |
| the flow's `make lvs` | not used, since it fails as installed; signoff's `routed` check runs DRC and LVS of the final GDS |

`swale.block flow` fails when any flow log holds RSZ-0022 ("no buffers found") or an error, when
detailed routing ends with a violation, or when `check_antennas` reports one.

## Timing

`make block-sta` runs OpenSTA (`scripts/sta.tcl`) on the routed netlist with the parasitics that
OpenRCX extracted, at each corner with that corner's Liberty for maximum paths and its Liberty of
least delays (`lib/swale_hv_<corner>_min.lib`) for minimum paths. The latch's cell delays are
derated late by one factor a corner: 1 plus the greatest excess of the bench's settled CLK->Q in
the block's arrangement over the Liberty's at the bench's clock slew and load, divided by the
least CLK->Q of the table at that clock slew. The report gives the factor that one timed path
from a latch's CLK shows, and fails when it differs from the one asked by more than 0.5%. Each hvaoi21_x1 used as a NOR2 is slower with A1 and A2 switching together than
either pin's arc, so its A1 and A2 arcs are brought up to the characteriser's joined delay
(`build/lib/swale_hv_<corner>_joined.txt`) at the instance's own input slew and load, by an SDF
of increments on maximum paths alone, made from the delay calculation of a first OpenSTA run.
OpenSTA extends a table linearly below its first slew or load, for example at an input port
that the SDC gives no driving cell, and the joined delay is read the same way, so the project's
synthesis and `make block-sta` time such a port alike. Above a table's last entry a limit is
broken, and both stop. It fails on any negative setup or hold slack,
on a clock slew at a latch over the latch's CLK `max_transition`, on any `max_transition`,
`max_capacitance`, fanout or minimum pulse width violation, and on an untimed endpoint other than the synchronisers'
first flops. One SPEF serves both corners, because the kit gives one set of OpenRCX rules.

## Results

From `make blocks SKIP_BUILD=1` of 2026-12-23 on 8 cores, with the re-designed latch (21 sites)
and other simulations running on the same machine, so the flow times are long.

| figure | spi_regs | pwm8 |
|---|---|---|
| cells (no fill) | 1289: 96 hvdptpl_x1, 385 hvaoi21_x1, 586 hvinv_x1, 222 hvtap | 270: 18 hvdptpl_x1, 75 hvaoi21_x1, 131 hvinv_x1, 46 hvtap |
| hvinv_x1 by use | 96 DB, 64 clock tree, 209 fanout trees, 54 hold padding, 163 logic | 18 DB, 14 clock tree, 42 fanout trees, 18 hold padding, 39 logic |
| hvfill | 5484 | 1349 |
| core | 160.32 x 158.76 um, 25452.4 um2, 42 rows | 72.96 x 75.60 um, 5515.8 um2, 20 rows |
| utilisation | 60.9% (cells and taps over the core) | 55.6% |
| flow time | 188.9 s | 112.2 s |
| detailed route, antennas | 0 violations, 0 antenna violations | 0 violations, 0 antenna violations |
| worst setup slack | 13.637 ns typical, 10.198 ns slow (20 ns clock) | 14.813 ns typical, 14.192 ns slow (20 ns clock) |
| worst hold slack | 0.154 ns typical, 0.301 ns slow | 0.237 ns typical, 0.420 ns slow |
| clock slew at a latch | 326.8 ps typical, 493.5 ps slow, against 640.0 ps | 271.3 ps typical, 404.5 ps slow, against 640.0 ps |
| late derate of the latch | 1.4035 typical, 1.4245 slow | 1.4035 typical, 1.4245 slow |
