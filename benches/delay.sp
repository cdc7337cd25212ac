Grulatch delay: clock edge to OUT at 1 mV, rising and falling output
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
vvd VD 0 pwl(0 -10m 20n -10m 20.1n 1m 40n 1m 40.1n 10m 60n 10m 60.1n -1m)
.include $ROOT/benches/common.inc
.save v(clk) v(out)
.tran 20p 90n
.control
run
write delay.raw v(clk) v(out)
.endc
.end
