* hvdptpl_x1 offset sweep, energy and supply current, D and DB driven as a block drives them
* An hvinv_x1 drives D from the ideal source nd (not D), and a second hvinv_x1 drives DB from D.
* With balanced=1 each pin has its own hvinv_x1, fed from complementary sources that cross
* together. Rising data is set up for the CLK edge at 1.5 periods, falling data for the edge at
* 2.5. Each sense is timed at the earlier of two twins, copies of the D and DB drivers that carry
* that pin's capacitance for the sense's own edge, as the pin carries it before the clock edge,
* and no latch. offset = t(earlier twin at 50%) - t(CLK at 50%). The activity run assumes the
* 2 ns period.

.param period=2n tclk=100p tin=100p cwire=1.5f cload=25f
.param offmin=-300p offmax=700p step=10p
.param tdr={1.5*period - 250p} tdf={2.5*period - 250p} activity=0 energy=1
.param cpin_d_rise=5f cpin_d_fall=9f cpin_db_rise=5f cpin_db_fall=9f
.param measure_pin=1 balanced=0 clocked=1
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

* clock, rising at 50% half a period after each period starts; held low with clocked=0
vclk clk 0 pulse(0 {clocked*vdd} {period/2 - tclk/2} {tclk} {tclk} {period/2 - tclk} {period})

* not-D source: D rises at tdr and falls at tdf in the sweep, or 20 cycles at 20% activity
vsweep nsweep 0 pwl(0 {vdd} {tdr - tin/2} {vdd} {tdr + tin/2} 0 {tdf - tin/2} 0 {tdf + tin/2} {vdd})
* data changes 1 ns after the clock edges at 9, 23, 35 and 37 ns, in cycles 3, 10, 16 and 17 of
* the 20 measured (drawn once by Python's random.Random(2026).sample(range(20), 4))
vactive nactive 0 pwl(0 {vdd} 9.95n {vdd} 10.05n 0 23.95n 0 24.05n {vdd} 35.95n {vdd} 36.05n 0
+ 37.95n 0 38.05n {vdd})
bnd nd 0 v = {activity} > 0.5 ? v(nactive) : v(nsweep)
bpd pd 0 v = {vdd} - v(nd)

* drivers
xdrvd nd ddrv vdrv 0 hvinv_x1
.if (balanced == 1)
xdrvdb pd dbdrv vdrv 0 hvinv_x1
.else
xdrvdb ddrv dbdrv vdrv 0 hvinv_x1
.endif
vsensed ddrv d 0
vsensedb dbdrv db 0
cwd ddrv 0 {cwire}
cwdb dbdrv 0 {cwire}

* twins of rising data (D rises, DB falls) and of falling data
xtwind_r nd twind_r vdrv 0 hvinv_x1
xtwind_f nd twind_f vdrv 0 hvinv_x1
.if (balanced == 1)
xtwindb_r pd twindb_r vdrv 0 hvinv_x1
xtwindb_f pd twindb_f vdrv 0 hvinv_x1
.else
xtwindb_r twind_r twindb_r vdrv 0 hvinv_x1
xtwindb_f twind_f twindb_f vdrv 0 hvinv_x1
.endif
ctwind_r twind_r 0 {cwire + cpin_d_rise}
ctwindb_r twindb_r 0 {cwire + cpin_db_fall}
ctwind_f twind_f 0 {cwire + cpin_d_fall}
ctwindb_f twindb_f 0 {cwire + cpin_db_rise}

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

* pin capacitance as charge over swing, each pin and sense apart, with the clock held low: what
* the pin carries before a clock edge, the pass device off (a run that gives the four values
* itself sets measure_pin=0)
if const.measure_pin > 0.5
  alterparam clocked = 0
  reset
  tran 2p $stop 0 10p
  meas tran qd_rise integ i(vsensed) from=$cut to=$middle
  meas tran qdb_fall integ i(vsensedb) from=$cut to=$middle
  meas tran qd_fall integ i(vsensed) from=$middle to=$stop
  meas tran qdb_rise integ i(vsensedb) from=$middle to=$stop
  let cpin_d_rise_farad = abs(qd_rise) / const.vsup
  let cpin_d_fall_farad = abs(qd_fall) / const.vsup
  let cpin_db_rise_farad = abs(qdb_rise) / const.vsup
  let cpin_db_fall_farad = abs(qdb_fall) / const.vsup
  let cpin_d_rise_ff = cpin_d_rise_farad * 1e15
  let cpin_d_fall_ff = cpin_d_fall_farad * 1e15
  let cpin_db_rise_ff = cpin_db_rise_farad * 1e15
  let cpin_db_fall_ff = cpin_db_fall_farad * 1e15
  print cpin_d_rise_ff cpin_d_fall_ff cpin_db_rise_ff cpin_db_fall_ff
  alterparam cpin_d_rise = $&cpin_d_rise_farad
  alterparam cpin_d_fall = $&cpin_d_fall_farad
  alterparam cpin_db_rise = $&cpin_db_rise_farad
  alterparam cpin_db_fall = $&cpin_db_fall_farad
  alterparam clocked = 1
  reset
end

* delay from the source to the earlier twin of each sense, so that the sweep lands on its offsets
tran 2p $stop 0 10p
meas tran source_rise when v(nd)=$half fall=1 from=$cut
meas tran source_fall when v(nd)=$half rise=1 from=$middle
meas tran d_rise when v(twind_r)=$half rise=1 from=$cut
meas tran db_rise when v(twindb_r)=$half fall=1 from=$cut
meas tran d_fall when v(twind_f)=$half fall=1 from=$middle
meas tran db_fall when v(twindb_f)=$half rise=1 from=$middle
let earlier_rise = d_rise
if db_rise < d_rise
  let earlier_rise = db_rise
end
let earlier_fall = d_fall
if db_fall < d_fall
  let earlier_fall = db_fall
end
let lead_rise = earlier_rise - source_rise
let lead_fall = earlier_fall - source_fall
set lead_rise = "$&lead_rise"
set lead_fall = "$&lead_fall"

* offset sweep, one block of sweep.dat a point
let offset = const.offmin
set offset = "$&offset"
let last = const.offmax + const.step / 100
set last = "$&last"
set step = "$&const.step"
while $offset le $last
  let edge_rise = 1.5 * const.period + $offset - $lead_rise
  let edge_fall = 2.5 * const.period + $offset - $lead_fall
  alterparam tdr = $&edge_rise
  alterparam tdf = $&edge_fall
  reset
  tran 2p $sweep_stop $start 10p
  wrdata sweep.dat v(clk) v(twind_r) v(twindb_r) v(twind_f) v(twindb_f) v(d) v(db) v(q) v(qb)
  let offset = $offset + $step
  set offset = "$&offset"
end

* 20 cycles at 20% activity
if const.energy > 0.5
  alterparam activity = 1
  reset
  tran 2p 44n 0 10p
  wrdata activity.dat v(clk) i(vdut) v(q) v(qb) v(twind_r)
end
.endc
.end
