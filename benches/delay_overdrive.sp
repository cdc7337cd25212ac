Grulatch delay against overdrive: clock edge to OUT at 0.3, 1 and 10 mV
* 1 mV after 10 mV the other way, then 0.3 and 10 mV each after the decision before it;
* steps on the falling edges
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
vvd VD 0 pwl(0 -10m 20n -10m 20.1n 1m 40n 1m 40.1n 10m 60n 10m 60.1n -1m
+ 80n -1m 80.1n 0.3m 100n 0.3m 100.1n -0.3m 120n -0.3m 120.1n 10m 140n 10m 140.1n -10m)
.include $ROOT/benches/common.inc
.save v(clk) v(out)
.tran 20p 170n
.control
run
write delay_overdrive.raw v(clk) v(out)
.endc
.end
