Grulatch current: mean supply current at 50 MHz, threshold full scale, hysteresis on
* the input alternates 10 mV either side of the full-scale threshold
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=1 th2=1 th1=1 th0=1 hyst=1
vvd VD 0 pulse(25m 5m 20n 100p 100p 19.9n 40n)
.include $ROOT/benches/common.inc
.save v(clk) v(out) i(vdd)
.tran 50p 311n
.control
run
meas tran iavg avg i(vdd) from=110n to=310n
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
write current.raw v(clk) v(out)
.endc
.end
