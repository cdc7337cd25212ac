Grulatch model: StrongARM S-curve, repeated decisions with its input-referred noise
* the input ideal, so that only the latch's own noise, as the seeded source en at its
* input, moves the decisions; levels lv0 to lv7, V, each held for 15 cycles of 8 ns; en is
* the rms of a sample held 20 ps, its changes 7 ps off the clock edges
vdd VDD 0 {vdd}
vic VIC 0 {vic}
vlv LV 0 pwl(0 {lv0} 119.9n {lv0} 120.1n {lv1} 239.9n {lv1} 240.1n {lv2} 359.9n {lv2}
+ 360.1n {lv3} 479.9n {lv3} 480.1n {lv4} 599.9n {lv4} 600.1n {lv5} 719.9n {lv5}
+ 720.1n {lv6} 839.9n {lv6} 840.1n {lv7})
ven ID LV dc 0 trrandom(2 20p 7p {en} 0)
ep OUTP VIC ID 0 0.5
en OUTN VIC ID 0 -0.5
xsa VDD 0 CLK OUTP OUTN S R strongarm

* clock from the kit's buffer, high 3 ns: the latch nodes need some 4 ns low to reset at
* ss_cold; the levels change in the low phase
vclkdd VDDCLK 0 {vdd}
vclkgen CLKGEN 0 pulse(0 {vdd} 2.5n 100p 100p 2.9n 8n)
xclkbuf CLKGEN 0 0 VDDCLK VDDCLK CLK sky130_fd_sc_hd__clkbuf_2

.save v(clk) v(xsa.dp) v(xsa.dn)
.control
tran 20p 960n 0 20p
write model_strongarm_scurve.raw v(clk) v(xsa.dp) v(xsa.dn)
.endc
.end
