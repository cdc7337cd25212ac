Grulatch power-up: the NOR latch's first state and the first valid decision as VDD ramps
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param ramp=1u

* supply ramps from zero with the clock and the bias current already running
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vss VSS 0 0
vib VIB 0 {vdd}
iib VIB IBIAS 10u
.include $ROOT/benches/clock.inc

* static pins follow the supply: code 0, hysteresis off
vthneg TH_NEG 0 0
vth3 TH3 0 0
vth2 TH2 0 0
vth1 TH1 0 0
vth0 TH0 0 0
vhyst HYST_EN 0 0

* sensor: +-2 mV alternating each cycle, steps on the falling edges
vvd VD 0 pulse(2m -2m 20n 100p 100p 19.9n 40n)
vcm CM 0 {vcm}
ep SP CM VD 0 0.5
en SN CM VD 0 -0.5
rsp SP INP 2k
rsn SN INN 2k

.include $ROOT/build/wired/grulatch_wired.spice
xdut VDD VSS INP INN CLK IBIAS TH_NEG TH3 TH2 TH1 TH0 HYST_EN OUT grulatch_wired
vddl VDDL 0 {vdd}
xload OUT VSS VSS VDDL VDDL OUTB sky130_fd_sc_hd__inv_1

.save v(vdd) v(clk) v(out) v(vd) v(xdut.vbn) v(xdut.vbp) v(xdut.vbpc)
.control
tran 100p 4u
write powerup.raw v(vdd) v(clk) v(out) v(vd) v(xdut.vbn) v(xdut.vbp) v(xdut.vbpc)
.endc
.end
