Grulatch hysteresis: rising and falling trip points with hysteresis on
* architecture.md, Benches, "hysteresis": threshold code 0, HYST_EN = 1. The rising trip
* point is searched from OUT = 0 (set decision at -10 mV) over -3.2..+12.8 mV, the
* falling one from OUT = 1 (set decision at +10 mV) over -12.8..+3.2 mV, 9 trials each
* (bracket 0.031 mV), each trial held 2 cycles and judged on its last decision
* (benches/search.inc). grulatch.post hysteresis prints width_mv = up - down.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=1
.param vpre_mv=-10 vtrial_mv=0
.csparam vddc={vdd}
vvd VD 0 pwl(0 {vpre_mv*1m} 20n {vpre_mv*1m} 20.1n {vtrial_mv*1m})
.include $ROOT/benches/common.inc
.save v(out)
.tran 20p 68n
.control
let lo = -3.2
let hi = 12.8
let ntrials = 9
let vpre_mv = -10
set tripfile = trip_up.trials
.endc
.include $ROOT/benches/search.inc
.control
let lo = -12.8
let hi = 3.2
let ntrials = 9
let vpre_mv = 10
set tripfile = trip_down.trials
.endc
.include $ROOT/benches/search.inc
.end
