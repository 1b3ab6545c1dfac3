* hvdptpl_x1 offset sweep, energy and supply current, hvinv_x1 drivers on D and DB
* Rising data is set up for the CLK edge at 1.5 periods, falling data for the edge at 2.5. Each
* data edge is timed at the twin driver pair, which drives the D and DB pin capacitance measured
* in the first run and has no latch attached. offset = t(twin D at 50%) - t(CLK at 50%).
* The activity run assumes the 2 ns period.

.param period=2n tclk=100p tin=100p cwire=1.5f cload=25f
.param offmin=-300p offmax=700p step=10p
.param tdr={1.5*period - 150p} tdf={2.5*period - 150p} cpin_d=5f cpin_db=5f activity=0 energy=1
.param measure_pin=1
.csparam offmin={offmin}
.csparam offmax={offmax}
.csparam step={step}
.csparam vsup={vdd}
.csparam energy={energy}
.csparam period={period}
.csparam measure_pin={measure_pin}

* supplies: the latch apart from the drivers, twins and sources
vdut vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock, rising at 50% half a period after each period starts
vclk clk 0 pulse(0 {vdd} {period/2 - tclk/2} {tclk} {tclk} {period/2 - tclk} {period})

* data source: one rise and one fall for the sweep, or 20 cycles at 20% activity
vsweep dsweep 0 pwl(0 0 {tdr - tin/2} 0 {tdr + tin/2} {vdd} {tdf - tin/2} {vdd} {tdf + tin/2} 0)
* data changes 1 ns after the clock edges at 9, 23, 35 and 37 ns, in cycles 3, 10, 16 and 17 of
* the 20 measured (drawn once by Python's random.Random(2026).sample(range(20), 4))
vactive dactive 0 pwl(0 0 9.95n 0 10.05n {vdd} 23.95n {vdd} 24.05n 0 35.95n 0 36.05n {vdd}
+ 37.95n {vdd} 38.05n 0)
bdin din 0 v = {activity} > 0.5 ? v(dactive) : v(dsweep)

* drivers as the block places them: DB from din, D from DB
xdrvb din dbdrv vdrv 0 hvinv_x1
xdrvd dbdrv ddrv vdrv 0 hvinv_x1
vsensedb dbdrv db 0
vsensed ddrv d 0
cwd ddrv 0 {cwire}
cwdb dbdrv 0 {cwire}

* twin pair with the pin capacitance in place of the latch
xtwinb din dbtwin vdrv 0 hvinv_x1
xtwind dbtwin dtwin vdrv 0 hvinv_x1
ctwindb dbtwin 0 {cwire + cpin_db}
ctwind dtwin 0 {cwire + cpin_d}

xdut clk d db q qb vdd 0 hvdptpl_x1
cq q 0 {cload + cwire}
cqb qb 0 {cload + cwire}

.control
set appendwrite
set wr_singlescale
let half_value = const.vsup / 2
set half = "$&half_value"

* run windows in whole and half periods
let cut = 1.2 * const.period
set cut = "$&cut"
let stop = 3.2 * const.period
set stop = "$&stop"
let middle = 2.2 * const.period
set middle = "$&middle"
let sweep_stop = 3.5 * const.period
set sweep_stop = "$&sweep_stop"
set start = "$&const.period"

* pin capacitance with the pass device on, as charge over swing
* (a run that gives cpin_d and cpin_db itself sets measure_pin=0)
if const.measure_pin > 0.5
  tran 2p $stop 0 10p
  meas tran qd_rise integ i(vsensed) from=$cut to=$middle
  meas tran qd_fall integ i(vsensed) from=$middle to=$stop
  meas tran qdb_fall integ i(vsensedb) from=$cut to=$middle
  meas tran qdb_rise integ i(vsensedb) from=$middle to=$stop
  let cpin_d_farad = (abs(qd_rise) + abs(qd_fall)) / (2 * const.vsup)
  let cpin_db_farad = (abs(qdb_rise) + abs(qdb_fall)) / (2 * const.vsup)
  let cpin_d_ff = cpin_d_farad * 1e15
  let cpin_db_ff = cpin_db_farad * 1e15
  print cpin_d_ff cpin_db_ff
  alterparam cpin_d = $&cpin_d_farad
  alterparam cpin_db = $&cpin_db_farad
  reset
end

* delay of the twin pair, so that the sweep lands on its offsets
tran 2p $stop 0 10p
meas tran din_rise when v(din)=$half rise=1 from=$cut
meas tran din_fall when v(din)=$half fall=1 from=$middle
meas tran twin_rise when v(dtwin)=$half rise=1 from=$cut
meas tran twin_fall when v(dtwin)=$half fall=1 from=$middle
let pair_rise = twin_rise - din_rise
let pair_fall = twin_fall - din_fall
set pair_rise = "$&pair_rise"
set pair_fall = "$&pair_fall"

* offset sweep, one block of sweep.dat a point
let offset = const.offmin
set offset = "$&offset"
let last = const.offmax + const.step / 100
set last = "$&last"
set step = "$&const.step"
while $offset le $last
  let edge_rise = 1.5 * const.period + $offset - $pair_rise
  let edge_fall = 2.5 * const.period + $offset - $pair_fall
  alterparam tdr = $&edge_rise
  alterparam tdf = $&edge_fall
  reset
  tran 2p $sweep_stop $start 10p
  wrdata sweep.dat v(clk) v(dtwin) v(dbtwin) v(d) v(db) v(q) v(qb)
  let offset = $offset + $step
  set offset = "$&offset"
end

* 20 cycles at 20% activity
if const.energy > 0.5
  alterparam activity = 1
  reset
  tran 2p 44n 0 10p
  wrdata activity.dat v(clk) i(vdut) v(q) v(qb) v(dtwin)
end
.endc
.end
