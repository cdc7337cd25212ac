Grulatch model: StrongARM and NOR latch, clock edge to OUT against the overdrive at the StrongARM
* the preamplifier's Thevenin equivalent a side: rdrv, cdrv about vic, from its block run
vdd VDD 0 {vdd}
vic VIC 0 {vic}
ep SP VIC OD 0 0.5
en SN VIC OD 0 -0.5
rp SP OUTP {rdrv}
rn SN OUTN {rdrv}
cp OUTP 0 {cdrv}
cn OUTN 0 {cdrv}
xsa VDD 0 CLK OUTP OUTN S R strongarm
xsr VDD 0 S R OUT QB srlatch

* OUT and QB drive the DAC's steering as in the channel, its outputs held at vic
vib VIB 0 {vdd}
iib VIB IBIAS 10u
xbias VDD 0 IBIAS VBN VBP VBPC bias
xdac VDD 0 VBP VBPC 0 0 0 0 0 0 OUT QB DACP DACN thdac
vdacp DACP 0 {vic}
vdacn DACN 0 {vic}

* output load, from its own supply
vddl VDDL 0 {vdd}
xload OUT 0 0 VDDL VDDL OUTB sky130_fd_sc_hd__inv_1

.include $ROOT/benches/clock.inc

* differential overdrive od0 to od18, one cycle each, changed 5 ns after the edge; the
* bench sets them
vod OD 0 pwl(0 {od0} 15n {od0} 15.1n {od1} 35n {od1} 35.1n {od2} 55n {od2} 55.1n {od3}
+ 75n {od3} 75.1n {od4} 95n {od4} 95.1n {od5} 115n {od5} 115.1n {od6}
+ 135n {od6} 135.1n {od7} 155n {od7} 155.1n {od8} 175n {od8} 175.1n {od9}
+ 195n {od9} 195.1n {od10} 215n {od10} 215.1n {od11} 235n {od11} 235.1n {od12}
+ 255n {od12} 255.1n {od13} 275n {od13} 275.1n {od14} 295n {od14} 295.1n {od15}
+ 315n {od15} 315.1n {od16} 335n {od16} 335.1n {od17} 355n {od17} 355.1n {od18})
.save v(clk) v(out) v(outp) v(outn) v(xsa.dp) v(xsa.dn)
.control
tran 10p 390n 0 10p
write model_strongarm.raw v(clk) v(out) v(outp) v(outn) v(xsa.dp) v(xsa.dn)
.endc
.end
