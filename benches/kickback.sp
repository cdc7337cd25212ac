Grulatch kickback: disturbance at the input pins behind 2 kOhm, clocked copy against idle copy
* clocked copy against an idle copy with CLK low, from the same sensor sources
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
.param amp=2m alt=0
* held at amp, or alternating +-amp each cycle when alt = 1
vvd VD 0 pulse({amp} {amp*(1-2*alt)} 20n 100p 100p 19.9n 40n)
.include $ROOT/benches/common.inc
* idle copy
iib2 VIB IBIAS2 {ibias}
vclkoff CLKOFF 0 0
rsp2 SP INP2 2k
rsn2 SN INN2 2k
xdut2 VDD VSS INP2 INN2 CLKOFF IBIAS2 TH_NEG TH3 TH2 TH1 TH0 HYST_EN OUT2 grulatch_wired
xload2 OUT2 VSS VSS VDDL VDDL OUTB2 sky130_fd_sc_hd__inv_1
.save v(inp) v(inn) v(inp2) v(inn2) v(out)
.tran 50p 210n
.control
* +2 mV held, hysteresis off
alterparam amp = 0.002
alterparam alt = 0
alterparam hyst = 0
reset
run
write kick_hold_pos.raw v(inp) v(inn) v(inp2) v(inn2) v(out)
* -2 mV held
alterparam amp = -0.002
reset
run
write kick_hold_neg.raw v(inp) v(inn) v(inp2) v(inn2) v(out)
* +-5 mV alternating, hysteresis on
alterparam amp = 0.005
alterparam alt = 1
alterparam hyst = 1
reset
run
write kick_alternate.raw v(inp) v(inn) v(inp2) v(inn2) v(out)
* +-5 mV alternating, hysteresis off
alterparam hyst = 0
reset
run
write kick_alternate_nohyst.raw v(inp) v(inn) v(inp2) v(inn2) v(out)
.endc
.end
