Grulatch kickback: disturbance at the input pins behind 2 kOhm, clocked copy against idle copy
* architecture.md, Benches, "kickback": two copies of the channel, each behind its own
* 2 kOhm pair from the same sources; copy 1 is clocked, copy 2 has CLK held low. The
* figure is the peak of (V(INP)-V(INN)) - (V(INP2)-V(INN2)) over the settled cycles
* (from the 5th clock edge's cycle on, 6 cycles), worst of three cases run in turn:
* vd = +2 mV held and -2 mV held with hysteresis off, and vd alternating +-5 mV each
* cycle with hysteresis on. A fourth case, alternating with hysteresis off, gives the
* StrongARM's share alone (design review R4) and counts in the worst case too.
* grulatch.post kickback computes it.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
.param amp=2m alt=0
* vd: held at amp, or (alt = 1) alternating +-amp each cycle, steps on falling edges
vvd VD 0 pulse({amp} {amp*(1-2*alt)} 20n 100p 100p 19.9n 40n)
.include $ROOT/benches/common.inc
* The idle copy: its own 2 kOhm pair from the same sensor sources, its own bias current,
* CLK held low, its own output load.
iib2 VIB IBIAS2 10u
vclkoff CLKOFF 0 0
rsp2 SP INP2 2k
rsn2 SN INN2 2k
xdut2 VDD VSS INP2 INN2 CLKOFF IBIAS2 TH_NEG TH3 TH2 TH1 TH0 HYST_EN OUT2 grulatch
xload2 OUT2 VSS VSS VDDL VDDL OUTB2 sky130_fd_sc_hd__inv_1
.save v(inp) v(inn) v(inp2) v(inn2) v(out)
.tran 50p 210n
.control
* case 1: +2 mV held, hysteresis off
alterparam amp = 0.002
alterparam alt = 0
alterparam hyst = 0
reset
run
write kick_hold_pos.raw v(inp) v(inn) v(inp2) v(inn2) v(out)
* case 2: -2 mV held, hysteresis off
alterparam amp = -0.002
reset
run
write kick_hold_neg.raw v(inp) v(inn) v(inp2) v(inn2) v(out)
* case 3: +-5 mV alternating each cycle, hysteresis on
alterparam amp = 0.005
alterparam alt = 1
alterparam hyst = 1
reset
run
write kick_alternate.raw v(inp) v(inn) v(inp2) v(inn2) v(out)
* case 4: +-5 mV alternating each cycle, hysteresis off (review R4: the latch's share)
alterparam hyst = 0
reset
run
write kick_alternate_nohyst.raw v(inp) v(inn) v(inp2) v(inn2) v(out)
.endc
.end
