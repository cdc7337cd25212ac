* channel bench, included after the static pin parameters and the source on node VD
.include $ROOT/benches/drive.inc

* the channel with its wire loads, made by make from cells/grulatch.spice
.include $ROOT/build/wired/grulatch_wired.spice
xdut VDD VSS INP INN CLK IBIAS TH_NEG TH3 TH2 TH1 TH0 HYST_EN OUT grulatch_wired
