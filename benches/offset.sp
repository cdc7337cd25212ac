Grulatch offset: input offset by successive approximation, one mismatch sample a run
* search over +-12.8 mV in 10 trials (0.025 mV)
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
.param vpre_mv=-10 vtrial_mv=0
.csparam vddc={vdd}
vvd VD 0 pwl(0 {vpre_mv*1m} 20n {vpre_mv*1m} 20.1n {vtrial_mv*1m})
.include $ROOT/benches/common.inc
.save v(out)
.control
compose s_lo values (-12.8)
compose s_hi values (12.8)
compose s_pre values (-10)
compose s_code values (0)
compose s_hyst values (0)
compose s_hold values (2)
let ntrials = 10
set tripfile = searches.trials
.endc
.include $ROOT/benches/search.inc
.end
