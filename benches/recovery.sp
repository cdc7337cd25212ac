Grulatch recovery: the first decision at -+2 mV after +-50 mV
* Design review, "Added at the review": a bridge sensor swings well past the threshold
* every period, so the first decision at a small input of the other sign after an
* overload must be correct. +50 mV (edge 0), then -2 mV decided at edge 1; -50 mV (edge
* 2), then +2 mV decided at edge 3. Steps land on the falling clock edges with 100 ps
* edges; code 0, hysteresis off. grulatch.post recovery judges edges 1 and 3 as the
* decisions bench does and fails unless both are correct; it also prints the
* preamplifier's differential output 0.1 ns before each of those edges (the margin the
* StrongARM decides on: about -/+14 mV once settled).
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
vvd VD 0 pwl(0 50m 20n 50m 20.1n -2m 40n -2m 40.1n -50m 60n -50m 60.1n 2m)
.include $ROOT/benches/common.inc
.save v(clk) v(out) v(vd) v(xdut.outp) v(xdut.outn)
.tran 20p 91n
.control
run
write recovery.raw v(clk) v(out) v(vd) v(xdut.outp) v(xdut.outn)
.endc
.end
