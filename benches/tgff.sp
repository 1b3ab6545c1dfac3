* hvtgff_x1 CLK-to-Q delay, energy per cycle and peak supply current, ideal drivers
* The clock rises at 50% half a period after each period starts. D changes 1 ns after the clock
* edges at 9, 23, 35 and 37 ns, in cycles 3, 10, 16 and 17 of the 20 measured, as in the latch's
* activity run, so the edges at 11 and 25 ns give the rising and falling CLK-to-Q.

.param period=2n tclk=100p cload=25f
.csparam vsup={vdd}

vdut vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period/2 - tclk/2} {tclk} {tclk} {period/2 - tclk} {period})
vd d 0 pwl(0 0 9.95n 0 10.05n {vdd} 23.95n {vdd} 24.05n 0 35.95n 0 36.05n {vdd} 37.95n {vdd}
+ 38.05n 0)

xdut clk d q qb vdd 0 hvtgff_x1
cq q 0 {cload}
cqb qb 0 {cload}

.control
let half_value = const.vsup / 2
set half = "$&half_value"
tran 2p 44n 0 10p

meas tran q_rise trig v(clk) val=$half rise=1 td=10.5n targ v(q) val=$half rise=1 td=10.5n
meas tran qb_fall trig v(clk) val=$half rise=1 td=10.5n targ v(qb) val=$half fall=1 td=10.5n
meas tran q_fall trig v(clk) val=$half rise=1 td=24.5n targ v(q) val=$half fall=1 td=24.5n
meas tran qb_rise trig v(clk) val=$half rise=1 td=24.5n targ v(qb) val=$half rise=1 td=24.5n
let clk_q_rise_ps = q_rise * 1e12
let clk_q_fall_ps = q_fall * 1e12
let clk_q_ps = max(max(q_rise, q_fall), max(qb_rise, qb_fall)) * 1e12

* captured: Q high and QB low after the 11 ns edge, the reverse after the 25 ns edge
meas tran q_high find v(q) at=12.5n
meas tran qb_low find v(qb) at=12.5n
meas tran q_low find v(q) at=26.5n
meas tran qb_high find v(qb) at=26.5n
let high = 0.9 * const.vsup
let low = 0.1 * const.vsup
let capture = (q_high gt high) * (qb_low lt low) * (q_low lt low) * (qb_high gt high)

* 20 cycles from 4 ns; the supply source's current is negative while it delivers
meas tran charge integ i(vdut) from=4n to=44n
meas tran least min i(vdut) from=4n to=44n
let energy_cycle_fj = -charge * const.vsup / 20 * 1e15
let peak_idd_ma = -least * 1e3

print capture clk_q_rise_ps clk_q_fall_ps clk_q_ps energy_cycle_fj peak_idd_ma
.endc
.end
