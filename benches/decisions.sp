Grulatch decisions: 100 pseudo-random decisions at +-2 mV, 50 MHz, hysteresis off
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
.include $ROOT/benches/decisions_input.inc
.include $ROOT/benches/common.inc
.save v(clk) v(out) v(vd)
.tran 100p 2031n
.control
run
write decisions.raw v(clk) v(out) v(vd)
.endc
.end
