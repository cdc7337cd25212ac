Grulatch OUT load: clock edge to OUT at 1 mV with added load on OUT
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
.param cout=0
vvd VD 0 pwl(0 -10m 20n -10m 20.1n 1m 40n 1m 40.1n 10m 60n 10m 60.1n -1m)
.include $ROOT/benches/common.inc
* added load, beside the inv_1 of every channel bench
cout OUT 0 {cout}
.save v(clk) v(out)
.control
* loads in the order of grulatch.post's OUT_LOADS_FF
compose loads values 0 50f 100f 200f 500f
let k = 0
while k < length(loads)
  let c = loads[k]
  alterparam cout = $&c
  reset
  tran 20p 90n
  set fn = "out_load_$&k"
  write {$fn}.raw v(clk) v(out)
  destroy all
  let k = k + 1
end
.endc
.end
