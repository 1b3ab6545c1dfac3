# The noise report

A cell placed beside an RF or analog block is judged by what it draws from the shared 3.3 V
supply on each edge. `make noise` (`swale/noise.py`) writes `build/noise/report.txt`: for every
drawn cell, on the netlist that `signoff extract` writes, the peak VDD current, the charge drawn
from VDD in each edge's window and dI/dt, at the template's `[noise]` reference against its
budget, and at the slow corner with no budget. The method is the plan's (SWALE architecture,
section "Noise report"), with the fixes of design review B4 and E3.

## Method

| item | as run |
|------|--------|
| netlists | `build/extracted/<cell>.spice`, as `signoff extract` writes them |
| corner | the template's `noise.corner` (`typ_3p30V_25C`), then `slow_3p00V_125C` with no budget |
| drive | every switching input through an `hvinv_x1` from a straight 100 ps ramp (0 to 100%); the side inputs of an arc from ideal sources |
| load | 25 fF on every output |
| supply | the cell's own VDD source; the drivers draw from a supply of their own |
| time step | 1 ps, fixed (`tran 1p ... 0 1p` with `.options interp`); the reader refuses any other step |
| window | 0.5 ns before to 5 ns after the source ramp's midpoint, which neither the cell nor its driver can move; the current at both ends must be under 1% of the edge's peak, or the run fails |
| dI/dt | 10% to 90% of the hump that holds the peak, from the valley before it: walking back from the peak, the valley is the least current met before the current rises 5% of the peak above it |
| budget | `noise.peak_idd_ma` 2.0 mA and `noise.peak_didt_ma_per_ns` 40 mA/ns; a figure equal to its budget is within it |

A combinational cell has one run for each arc of `swale.functions` (the pin and a side state
under which it changes the output), in which the pin rises and then falls 7 ns later. The latch
has one run of five clock cycles of 14 ns in the block's arrangement: CLK through an `hvinv_x1`,
D from an `hvinv_x1` and DB from D through a second one. Its data at the five rising edges is
0, 1, 1, 0, 0: a first edge that sets the state, a capturing edge of rising data, a quiet edge,
a capturing edge of falling data and a quiet edge. The data source changes 1.25 ns before the
capturing edge, in the gap between the falling edge's window and the rising edge's; a row whose
window holds a data change says so in its name. The run fails when Q does not hold the data at
the end of each window.

A cell over either budget is printed as `miss: swale-noise:CELL` and must stand in
`signoff/pending` under that key; `make noise` fails when a miss has no row or a row has no
miss, and when any run cannot finish. `make test` runs it in its characterisation stage.

## Results

Run: `make noise` on commit 483fa45, 2026-12-24, 74 s of wall time on 8 cores with another
build running beside it. Each corner is 7 ngspice runs: one for `hvinv_x1`, five for
`hvaoi21_x1` and one for the latch.

Typical, `typ_3p30V_25C`, against the budget (margin: the lesser share left of either budget).

| cell | edge | side inputs | peak mA | charge fC | dI/dt mA/ns | margin |
|------|------|-------------|---------|-----------|-------------|--------|
| hvinv_x1 | A rise, Y fall | | 0.0059 | -1.25 | 5.851 (c) | 85.4% |
| hvinv_x1 | A fall, Y rise | | 0.1935 | 90.20 | 3.577 | 90.3% |
| hvaoi21_x1 | A1 rise, Y fall | A2=1 B1=0 | 0.0091 | 0.34 | 0.887 | 97.8% |
| hvaoi21_x1 | A1 fall, Y rise | A2=1 B1=0 | 0.1152 | 96.42 | 1.877 | 94.2% |
| hvaoi21_x1 | A2 rise, Y fall | A1=1 B1=0 | 0.0092 | 0.37 | 1.001 | 97.5% |
| hvaoi21_x1 | A2 fall, Y rise | A1=1 B1=0 | 0.1140 | 93.92 | 1.813 | 94.3% |
| hvaoi21_x1 | B1 rise, Y fall | A1=0 A2=0 | 0.0038 | -0.84 | 0.449 | 98.9% |
| hvaoi21_x1 | B1 fall, Y rise | A1=0 A2=0 | 0.1345 | 90.81 | 2.181 | 93.3% |
| hvaoi21_x1 | B1 rise, Y fall | A1=0 A2=1 | 0.0037 | -0.68 | 0.376 | 99.1% |
| hvaoi21_x1 | B1 fall, Y rise | A1=0 A2=1 | 0.1032 | 94.34 | 1.609 | 94.8% |
| hvaoi21_x1 | B1 rise, Y fall | A1=1 A2=0 | 0.0038 | -0.68 | 0.375 | 99.1% |
| hvaoi21_x1 | B1 fall, Y rise | A1=1 A2=0 | 0.1032 | 90.81 | 1.608 | 94.8% |
| hvdptpl_x1 | CLK rise, capture D rise | | 0.6835 | 211.41 | 4.084 | 65.8% |
| hvdptpl_x1 | CLK rise, capture D fall | | 0.6607 | 205.53 | 3.848 | 67.0% |
| hvdptpl_x1 | CLK rise, quiet, Q=1 | | 0.4380 | 93.39 | 3.117 | 78.1% |
| hvdptpl_x1 | CLK rise, quiet, Q=0 | | 0.4298 | 91.17 | 3.102 | 78.5% |
| hvdptpl_x1 | CLK fall (each of the five) | | 0.1858 to 0.1859 | 46.74 to 46.78 | 0.661 to 0.662 | 90.7% |
| hvtap, hvfill | no input edge: no logic, nothing switches, not simulated | | | | | |

Slow, `slow_3p00V_125C`, no budget.

| cell | edge | side inputs | peak mA | charge fC | dI/dt mA/ns |
|------|------|-------------|---------|-----------|-------------|
| hvinv_x1 | A rise, Y fall | | 0.0053 | -0.97 | 5.283 (c) |
| hvinv_x1 | A fall, Y rise | | 0.1126 | 81.91 | 1.467 |
| hvaoi21_x1 | A1 rise, Y fall | A2=1 B1=0 | 0.0071 | 0.59 | 7.071 (c) |
| hvaoi21_x1 | A1 fall, Y rise | A2=1 B1=0 | 0.0636 | 87.15 | 0.809 |
| hvaoi21_x1 | A2 rise, Y fall | A1=1 B1=0 | 0.0070 | 0.61 | 6.967 (c) |
| hvaoi21_x1 | A2 fall, Y rise | A1=1 B1=0 | 0.0629 | 85.02 | 0.797 |
| hvaoi21_x1 | B1 rise, Y fall | A1=0 A2=0 | 0.0028 | -0.61 | 2.541 (c) |
| hvaoi21_x1 | B1 fall, Y rise | A1=0 A2=0 | 0.0766 | 82.46 | 0.891 |
| hvaoi21_x1 | B1 rise, Y fall | A1=0 A2=1 | 0.0028 | -0.48 | 2.713 (c) |
| hvaoi21_x1 | B1 fall, Y rise | A1=0 A2=1 | 0.0586 | 85.44 | 0.702 |
| hvaoi21_x1 | B1 rise, Y fall | A1=1 A2=0 | 0.0028 | -0.48 | 2.706 (c) |
| hvaoi21_x1 | B1 fall, Y rise | A1=1 A2=0 | 0.0586 | 82.45 | 0.701 |
| hvdptpl_x1 | CLK rise, capture D rise | | 0.3883 | 188.58 | 1.490 |
| hvdptpl_x1 | CLK rise, capture D fall | | 0.3796 | 183.93 | 1.468 |
| hvdptpl_x1 | CLK rise, quiet, Q=1 | | 0.2511 | 81.85 | 1.164 |
| hvdptpl_x1 | CLK rise, quiet, Q=0 | | 0.2468 | 80.03 | 1.159 |
| hvdptpl_x1 | CLK fall (each of the five) | | 0.1084 | 41.27 to 41.31 | 0.299 |

No cell is over a budget, so `signoff/pending` holds no `swale-noise` row. The loudest edge is
the latch's capturing edge of rising data: 0.68 mA, a third of the 2.0 mA budget, and 4.1 mA/ns,
a tenth of the 40 mA/ns. With the hump's own slope the capturing edges now rank above the quiet
ones at both corners, which the plain 10% to 90% rule had reversed (E3).

(c): the peak lies within three steps of the source ramp's first corner. On an edge where the
cell's output falls, its VDD current is little more than the step that the ideal ramp's corner
couples through the driver's gate-drain capacitance into the cell's input, a few microamperes
rising within a picosecond; the figure is that step's, not switching current. Such rows are
marked and judged like any other. A negative charge is charge returned to VDD: the input's
rising edge pushes it back through the pMOS gate capacitance while the pMOS stays off.

## Second calculations

- `tests/crosscheck/test_noise_hand.py`: `hvinv_x1`'s rising output at typical against the DC
  drain current of the kit's `sg13_hv_pmos` model card, looked up at the run's own gate and
  drain voltages in a table of one DC sweep of the lone device. In the run of 2026-12-24 the
  report read 0.1935 mA and 3.577 mA/ns, and the hand calculation 0.1941 mA and 4.568 mA/ns; the
  saturation current at full gate and drain swing is 0.1978 mA. The peak must agree within 5%.
  The quasi-static current leaves out the displacement current through the gate's capacitance
  to VDD, which flows while the input falls and starts the rise earlier, so the report's slope
  must lie between 0.6 and 1.0 times the hand slope; a factor of 2 either way fails, and so does
  the falling edge, whose peak is under a tenth of the rising one both in the report and by hand.
- `tests/crosscheck/test_noise_bench.py`: the report's latch deck run in the bench's
  arrangement (CLK a straight ramp, 1.5 fF on D and DB, 26.5 fF on Q and QB, a 2 ns period, data
  changing at the falling edge) against the bench `benches/dptpl.sp` on the same extracted
  netlists at typical. The bench's peak_idd lay on the capturing edge of rising data at 11 ns. In
  the run of 2026-12-24: peak 0.6805 mA against the bench's 0.6870 mA (-0.9%), charge 195.36 fC
  against 195.48 fC over the same quarter-period window (-0.1%); the bound is 5%. The bench's
  charge_rise row is the mean of its 20 rising windows, 111.44 fC, so the test integrates the
  bench's waveform over the one edge with the bench's own integrator. On the same run the
  capturing edge's dI/dt reads 3.783 mA/ns from its valley and 2.503 mA/ns by the plain rule.
- `tests/test_noise.py`: synthetic currents (a triangle, a step and a spike at the ramp's corner,
  two humps with the valley at 30% of the peak, two pulses of unequal height in both orders), a
  window that cuts an edge just over and just under 1%, budgets just under and just over, and a
  missing, empty or garbled waveform file.

## Weaknesses left

- The CLK driver is one `hvinv_x1`, as the plan asks; in a block the clock tree's last inverter
  drives several latches and its edge is slower, so these are not the block's figures.
- The budget is judged per cell. A block's supply sees many cells on one clock edge; nothing here
  sums them.
- The valley search stops at a rise of 5% of the peak; a hump before the peak that rises less
  than that is read as part of the peak's hump.
- The (c) rows are judged on the corner step rather than on switching current; they are far
  under budget, and the mark is a note, not a correction.
