Grulatch hysteresis scan: decisions and waveforms of fixed trials about the falling trip point
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=1
.param vpre_mv=10 vtrial_mv=0
.csparam vddc={vdd}
vvd VD 0 pwl(0 {vpre_mv*1m} 20n {vpre_mv*1m} 20.1n {vtrial_mv*1m})
.include $ROOT/benches/common.inc
.save v(out) v(clk) v(xdut.outp) v(xdut.outn) v(xdut.s) v(xdut.r) v(xdut.qb) v(xdut.xdac.ghp) v(xdut.xdac.ghn) v(xdut.xdac.sh)
.control
* trials from OUT = 1, held 2 cycles as in the hysteresis bench
compose trials values (-2.45) (-2.46) (-2.47) (-2.48) (-2.49) (-2.50) (-2.51) (-2.52) (-2.53) (-2.54) (-2.55) (-2.56) (-2.57) (-2.58) (-2.59) (-2.60) (-2.61) (-2.62) (-2.63) (-2.64) (-2.65)
let k = 0
while k < length(trials)
  let v = trials[k]
  alterparam vtrial_mv = $&v
  reset
  tran 200p 68n
  let vout = v(out)[length(v(out)) - 1]
  let d = 0
  if vout > 0.5 * vddc
    let d = 1
  end
  echo "vin_$&k = $&v"
  echo "decision_$&k = $&d"
  set fn = "scan_$&k"
  write {$fn}.raw
  destroy all
  let k = k + 1
end
.endc
.end
