* clock, from a kit clock buffer on its own bench supply
* CLK at the channel's pin crossing VDD/2 is the edge that every delay is timed from
vclkdd VDDCLK 0 {vdd}
vclkgen CLKGEN 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xclkbuf CLKGEN 0 0 VDDCLK VDDCLK CLK sky130_fd_sc_hd__clkbuf_2
