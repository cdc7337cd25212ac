Grulatch model: the channel near its trip point, clock edge to OUT within uV of it
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
.param vpre_mv=-1 vtrial_mv=0
.csparam vddc={vdd}
vvd VD 0 pwl(0 {vpre_mv*1m} 20n {vpre_mv*1m} 20.1n {vtrial_mv*1m})
.include $ROOT/benches/common.inc
.save v(clk) v(out)

* the searches' reltol: the default's error on the preamplifier's outputs exceeds what the
* bisection resolves
.options reltol=1e-4

* bisection over +-50 uV, one decision after -1 mV a trial; every trial is kept
.control
let lo = -0.05
let hi = 0.05
let k = 0
while k < 13
  let mid = (lo + hi) / 2
  alterparam vtrial_mv = $&mid
  reset
  * the decision's edge at 30 ns; OUT read before CLK falls
  tran 10p 39n 0 10p
  let vout = v(out)[length(v(out)) - 1]
  let d = -1
  if vout > 0.7 * vddc
    let d = 1
    let hi = mid
  end
  if vout < 0.3 * vddc
    let d = 0
    let lo = mid
  end
  echo "trial 0 $&k $&mid $&d" >> near_trip.trials
  write near_trip_{$&k}.raw v(clk) v(out)
  if d < 0
    echo "near trip: OUT at $&vout V is undecided at trial $&k"
    let k = 13
  end
  destroy all
  let k = k + 1
end
.endc
.end
