Grulatch macro recovery: the first decision at -+2 mV after +-50 mV, on the extracted macro
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
vvd VD 0 pwl(0 50m 20n 50m 20.1n -2m 40n -2m 40.1n -50m 60n -50m 60.1n 2m)
.include $ROOT/benches/drive.inc

* the bare channel, as extracted from the macro with its wires; no estimated wire loads
xdut VDD VSS INP INN CLK IBIAS TH_NEG TH3 TH2 TH1 TH0 HYST_EN OUT grulatch

.save v(clk) v(out) v(vd) v(xdut.outp) v(xdut.outn)
.tran 20p 91n
.control
run
write recovery.raw v(clk) v(out) v(vd) v(xdut.outp) v(xdut.outn)
.endc
.end
