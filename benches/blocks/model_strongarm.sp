Grulatch model: StrongARM and NOR latch, clock edge to OUT against the overdrive at the StrongARM
* the preamplifier's Thevenin equivalent a side: rdrv, cdrv about vic, from its block run
vdd VDD 0 {vdd}
rp SP IP {rdrv}
rn SN IN {rdrv}
cp IP 0 {cdrv}
cn IN 0 {cdrv}
xsa VDD 0 CLK IP IN S R strongarm
xsr VDD 0 S R Q QB srlatch

* Q and QB drive the DAC's steering as in the channel, its outputs held at vic
vib VIB 0 {vdd}
iib VIB IBIAS 10u
xbias VDD 0 IBIAS VBN VBP VBPC bias
xdac VDD 0 VBP VBPC 0 0 0 0 0 0 Q QB DP DN thdac
vdp DP 0 {vic}
vdn DN 0 {vic}

* output load, from its own supply
vddl VDDL 0 {vdd}
xload Q 0 0 VDDL VDDL OUTB sky130_fd_sc_hd__inv_1

.include $ROOT/benches/clock.inc
* overdrive at the StrongARM, mV, one cycle each, changed 5 ns after the edge: -30 first;
* for each of 0.03 0.05 0.1 0.2 0.3: +od, +30, -od, -30, so that a decision against a small
* overdrive leaves the next timed cycle clean; then +-1 +-3 +-10 alternating
vsp SP 0 pwl(0 {vic-0.015} 15n {vic-0.015} 15.1n {vic+1.5e-05} 35n {vic+1.5e-05} 35.1n {vic+0.015}
+ 55n {vic+0.015} 55.1n {vic-1.5e-05} 75n {vic-1.5e-05} 75.1n {vic-0.015} 95n {vic-0.015} 95.1n {vic+2.5e-05}
+ 115n {vic+2.5e-05} 115.1n {vic+0.015} 135n {vic+0.015} 135.1n {vic-2.5e-05} 155n {vic-2.5e-05} 155.1n {vic-0.015}
+ 175n {vic-0.015} 175.1n {vic+5e-05} 195n {vic+5e-05} 195.1n {vic+0.015} 215n {vic+0.015} 215.1n {vic-5e-05}
+ 235n {vic-5e-05} 235.1n {vic-0.015} 255n {vic-0.015} 255.1n {vic+0.0001} 275n {vic+0.0001} 275.1n {vic+0.015}
+ 295n {vic+0.015} 295.1n {vic-0.0001} 315n {vic-0.0001} 315.1n {vic-0.015} 335n {vic-0.015} 335.1n {vic+0.00015}
+ 355n {vic+0.00015} 355.1n {vic+0.015} 375n {vic+0.015} 375.1n {vic-0.00015} 395n {vic-0.00015} 395.1n {vic-0.015}
+ 415n {vic-0.015} 415.1n {vic+0.0005} 435n {vic+0.0005} 435.1n {vic-0.0005} 455n {vic-0.0005} 455.1n {vic+0.0015}
+ 475n {vic+0.0015} 475.1n {vic-0.0015} 495n {vic-0.0015} 495.1n {vic+0.005} 515n {vic+0.005} 515.1n {vic-0.005})
vsn SN 0 pwl(0 {vic+0.015} 15n {vic+0.015} 15.1n {vic-1.5e-05} 35n {vic-1.5e-05} 35.1n {vic-0.015}
+ 55n {vic-0.015} 55.1n {vic+1.5e-05} 75n {vic+1.5e-05} 75.1n {vic+0.015} 95n {vic+0.015} 95.1n {vic-2.5e-05}
+ 115n {vic-2.5e-05} 115.1n {vic-0.015} 135n {vic-0.015} 135.1n {vic+2.5e-05} 155n {vic+2.5e-05} 155.1n {vic+0.015}
+ 175n {vic+0.015} 175.1n {vic-5e-05} 195n {vic-5e-05} 195.1n {vic-0.015} 215n {vic-0.015} 215.1n {vic+5e-05}
+ 235n {vic+5e-05} 235.1n {vic+0.015} 255n {vic+0.015} 255.1n {vic-0.0001} 275n {vic-0.0001} 275.1n {vic-0.015}
+ 295n {vic-0.015} 295.1n {vic+0.0001} 315n {vic+0.0001} 315.1n {vic+0.015} 335n {vic+0.015} 335.1n {vic-0.00015}
+ 355n {vic-0.00015} 355.1n {vic-0.015} 375n {vic-0.015} 375.1n {vic+0.00015} 395n {vic+0.00015} 395.1n {vic+0.015}
+ 415n {vic+0.015} 415.1n {vic-0.0005} 435n {vic-0.0005} 435.1n {vic+0.0005} 455n {vic+0.0005} 455.1n {vic-0.0015}
+ 475n {vic-0.0015} 475.1n {vic+0.0015} 495n {vic+0.0015} 495.1n {vic-0.005} 515n {vic-0.005} 515.1n {vic+0.005})
.save v(clk) v(q) v(ip) v(in)
.control
tran 10p 550n 0 10p
write model_strongarm.raw v(clk) v(q) v(ip) v(in)
.endc
.end
