Grulatch steps: trip-point steps of codes +-1 and +-15, hysteresis off
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
.param vpre_mv=-10 vtrial_mv=0
.csparam vddc={vdd}
vvd VD 0 pwl(0 {vpre_mv*1m} 20n {vpre_mv*1m} 20.1n {vtrial_mv*1m})
.include $ROOT/benches/common.inc
.save v(out)
.control
* codes in the order of grulatch.post's STEP_CODES; the +-1 searches take +-1.5 mV about the
* end points' line in 6 trials (0.047 mV)
compose s_code values (0) (15) (-15) (1) (-1)
compose s_lo values (-6) (9) (-21) (-1.5) (-1.5)
compose s_hi values (6) (21) (-9) (1.5) (1.5)
let s_pre = s_code - 10
let s_hyst = 0 * s_code
let s_hold = 0 * s_code + 2
let ntrials = 8
set relative_from = 3
set relative_trials = 6
set tripfile = searches.trials
.endc
.include $ROOT/benches/search.inc
.end
