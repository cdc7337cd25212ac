.subckt thdac VDD VSS VBP VBPC TH_NEG TH3 TH2 TH1 TH0 HYST_EN Q QB OUTP OUTN

* threshold units, one instance a unit for its own mismatch draw
* W/L 8 at 0.475 uA is weak inversion: sigma(I)/I about 3.5 % a unit
xmu0_0 STH G0 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu1_0 STH G1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu1_1 STH G1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu2_0 STH G2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu2_1 STH G2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu2_2 STH G2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu2_3 STH G2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_0 STH G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_1 STH G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_2 STH G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_3 STH G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_4 STH G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_5 STH G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_6 STH G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_7 STH G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 0 gate: VBP when TH0 = 1, else VDD
xib0n TH0B TH0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib0p TH0B TH0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb0n G0 TH0 VBP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb0p G0 TH0B VBP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xub0 G0 TH0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1 gate: VBP when TH1 = 1, else VDD
xib1n TH1B TH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib1p TH1B TH1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb1n G1 TH1 VBP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb1p G1 TH1B VBP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xub1 G1 TH1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2 gate: VBP when TH2 = 1, else VDD
xib2n TH2B TH2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib2p TH2B TH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb2n G2 TH2 VBP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb2p G2 TH2B VBP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xub2 G2 TH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3 gate: VBP when TH3 = 1, else VDD
xib3n TH3B TH3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib3p TH3B TH3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb3n G3 TH3 VBP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb3p G3 TH3B VBP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xub3 G3 TH3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sign cascodes, STH to OUTN (TH_NEG = 0) or OUTP
* W/L 128 puts STH where the bias reference puts the unit drains, at full scale
xinegn NEGB TH_NEG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinegp NEGB TH_NEG VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmctn OUTN GTN STH VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmctp OUTP GTP STH VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* nz = code not 0
* Both cascodes are off at code 0: a cascode biased on with no current leaves STH
* floating, and STH then trades charge with its load on every latch kick.
xnz1 NZ TH0B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnz2 NZ TH1B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnz3 NZ TH2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnz4 NZ TH3B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnz5 NZ TH0B nz1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnz6 nz1 TH1B nz2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnz7 nz2 TH2B nz3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnz8 nz3 TH3B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enn = nz and not TH_NEG
xenn1 ENNB NEGB enn1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn2 enn1 NZ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn3 ENNB NEGB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn4 ENNB NZ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn5 ENN ENNB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn6 ENN ENNB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* enp = nz and TH_NEG
xenp1 ENPB TH_NEG enp1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp2 enp1 NZ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp3 ENPB TH_NEG VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp4 ENPB NZ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp5 ENP ENPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp6 ENP ENPB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* cascode gates: VBPT when enabled, else VDD
xttnn GTN ENN VBPT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xttnp GTN ENNB VBPT VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xutn GTN ENN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xttpn GTP ENP VBPT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xttpp GTP ENPB VBPT VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xutp GTP ENP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hysteresis source, two fingers of unit width
* 2 x W=8.25 (2.06 units) centres the width in its row over corners and crossings
xmh SH VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8.25 L=1 m=2 ad=2.3925 as=2.3925 pd=17.08 ps=17.08

* steering cascodes, to OUTP when Q = 1
xmhp OUTP GHP SH VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmhn OUTN GHN SH VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dump when HYST_EN = 0
xmhd VSS HYST_EN SH VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering driver, side p
* The gate node moves through 50 kOhm (RU or RD) for 2 to 3 ns edges, and RU + RD
* stand between VDD and VBPC while the selects overlap. W=2 pass gate: W=0.42 left
* a 4.7 ns tail at ss_hot.
xndp1 npsel Q ndpx VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndp2 ndpx HYST_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndp3 npsel Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndp4 npsel HYST_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiapn apsel npsel VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiapp apsel npsel VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpup xup apsel VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdpn xdp apsel VBPC VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdpp xdp npsel VBPC VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrup xup GHP VSS sky130_fd_pr__res_high_po W=0.35 L=50
xrdp xdp GHP VSS sky130_fd_pr__res_high_po W=0.35 L=50

* steering driver, side n
xndn1 nnsel QB ndnx VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndn2 ndnx HYST_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndn3 nnsel QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndn4 nnsel HYST_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiann ansel nnsel VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xianp ansel nnsel VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpun xun ansel VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdnn xdn ansel VBPC VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdnp xdn nnsel VBPC VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun xun GHN VSS sky130_fd_pr__res_high_po W=0.35 L=50
xrdn xdn GHN VSS sky130_fd_pr__res_high_po W=0.35 L=50

* vbpt, VBPC low-passed for the sign cascodes
* Each steering turn-on dumps about 28 fC into VBPC. The L=10 pass pair and CBPT hold
* that bump off the sign cascodes, whose Cgs turned it into an 8 to 10 mV threshold
* glitch at full scale. L=20 made the operating point fail at ss_cold.
xrtn VBPT VDD VBPC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrtp VBPT VSS VBPC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cbpt and cbpc, 1.7 pF pmos capacitors
xcbpt VDD VBPT VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcbpc VDD VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends thdac
