Grulatch hysteresis at the end codes: rising and falling trip points at codes +15 and -15
* 9 trials over 16 mV (0.031 mV)
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
.param vpre_mv=-10 vtrial_mv=0
.csparam vddc={vdd}
vvd VD 0 pwl(0 {vpre_mv*1m} 20n {vpre_mv*1m} 20.1n {vtrial_mv*1m})
.include $ROOT/benches/common.inc
.save v(out)
.control
* in the order of grulatch.post's post_hysteresis_codes: +15 rising, +15 falling,
* -15 rising, -15 falling
compose s_lo values (8) (4) (-20) (-24)
compose s_hi values (24) (20) (-4) (-8)
compose s_pre values (0) (30) (-30) (0)
compose s_code values (15) (15) (-15) (-15)
compose s_hyst values (1) (1) (1) (1)
compose s_hold values (2) (2) (2) (2)
let ntrials = 9
set tripfile = searches.trials
.endc
.include $ROOT/benches/search.inc
.end
