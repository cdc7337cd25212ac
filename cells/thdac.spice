.subckt thdac VDD VSS VBP VBPC TH_NEG TH3 TH2 TH1 TH0 HYST_EN Q QB OUTP OUTN

* threshold units, one instance a unit for its own mismatch draw
* W/L 8 at 0.475 uA is weak inversion: sigma(I)/I about 3.5 % a unit
xmu0_0 STH0 G0 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu1_0 STH1 G1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu1_1 STH1 G1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu2_0 STH2 G2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu2_1 STH2 G2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu2_2 STH2 G2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu2_3 STH2 G2 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_0 STH3 G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_1 STH3 G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_2 STH3 G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_3 STH3 G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_4 STH3 G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_5 STH3 G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_6 STH3 G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmu3_7 STH3 G3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

* sign cascodes, a pair a bit, to OUTN (TH_NEG = 0) or OUTP
* Each bit drains its own node, at the current density of full scale at every code. One
* node shared by all 15 units sat low at low codes; the latch's reset kick lifted the
* loads above it and charged it backwards, and one unit drained it too slowly for the
* next decision.
* W=2.145 a unit in two fingers about one drain: the drains and their overlap set the
* preamplifier's output time constant. The bias replica MP2 is halved with them, so the
* units' vds stays that of the reference.
* L=0.6 lifts the nodes 23 mV over L=0.5, which left the cascodes 16 mV of vds - vdsat
* with 0.25 V across at ss_hot.
xinegn NEGB TH_NEG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinegp NEGB TH_NEG VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Bit 0's unit is drawn as two single fingers a side, ABBA over two diffusions, each
* finger with its own drain at a diffusion's end: OUTN and OUTP then see the same drains.
* The finger width stays 1.0725: at 0.535 the cascode falls in another model bin, which
* moved bit 0's current by 1 %.
xmctn0 OUTN GTN0 STH0 VDD sky130_fd_pr__pfet_01v8 W=1.0725 L=0.6 m=2 ad=0.311 as=0.156 pd=2.725 ps=1.36
xmctp0 OUTP GTP0 STH0 VDD sky130_fd_pr__pfet_01v8 W=1.0725 L=0.6 m=2 ad=0.311 as=0.156 pd=2.725 ps=1.36
xmctn1 OUTN GTN1 STH1 VDD sky130_fd_pr__pfet_01v8 W=2.145 L=0.6 nf=2 m=2 ad=0.311 as=0.389 pd=2.725 ps=3.41
xmctp1 OUTP GTP1 STH1 VDD sky130_fd_pr__pfet_01v8 W=2.145 L=0.6 nf=2 m=2 ad=0.311 as=0.389 pd=2.725 ps=3.41
xmctn2 OUTN GTN2 STH2 VDD sky130_fd_pr__pfet_01v8 W=2.145 L=0.6 nf=2 m=4 ad=0.311 as=0.389 pd=2.725 ps=3.41
xmctp2 OUTP GTP2 STH2 VDD sky130_fd_pr__pfet_01v8 W=2.145 L=0.6 nf=2 m=4 ad=0.311 as=0.389 pd=2.725 ps=3.41
* bit 3 keeps the names that the block benches read on the schematic
* sources shared with the next unit along each bit's diffusion: 1.25 strips a unit
xmctn OUTN GTN3 STH3 VDD sky130_fd_pr__pfet_01v8 W=2.145 L=0.6 nf=2 m=8 ad=0.311 as=0.389 pd=2.725 ps=3.41
xmctp OUTP GTP3 STH3 VDD sky130_fd_pr__pfet_01v8 W=2.145 L=0.6 nf=2 m=8 ad=0.311 as=0.389 pd=2.725 ps=3.41

* sign gates: VBPT on the selected side, else VDD
xttnn GTN NEGB VBPT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xttnp GTN TH_NEG VBPT VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xutn GTN NEGB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xttpn GTP TH_NEG VBPT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xttpp GTP NEGB VBPT VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xutp GTP TH_NEG VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit cascode gates: the sign gate when the bit is set, else VDD
* An idle bit's cascodes are off. Biased on with no current, its node would float and
* trade charge with the load on every latch kick; at code 0 every cascode is off.

* bit 0
xtn0n GTN0 TH0 GTN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn0p GTN0 TH0B GTN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun0 GTN0 TH0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp0n GTP0 TH0 GTP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp0p GTP0 TH0B GTP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup0 GTP0 TH0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
xtn1n GTN1 TH1 GTN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn1p GTN1 TH1B GTN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun1 GTN1 TH1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp1n GTP1 TH1 GTP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp1p GTP1 TH1B GTP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1 GTP1 TH1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
xtn2n GTN2 TH2 GTN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn2p GTN2 TH2B GTN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun2 GTN2 TH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp2n GTP2 TH2 GTP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp2p GTP2 TH2B GTP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup2 GTP2 TH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
xtn3n GTN3 TH3 GTN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn3p GTN3 TH3B GTN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun3 GTN3 TH3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp3n GTP3 TH3 GTP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp3p GTP3 TH3B GTP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup3 GTP3 TH3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hysteresis source, two fingers of unit width
* 2 x W=8.25 (2.06 units) centres the width in its row over corners and crossings
xmh SH VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8.25 L=1 m=2 ad=2.3925 as=2.3925 pd=17.08 ps=17.08

* steering cascodes, to OUTP when Q = 1
* two fingers about one drain, for the output node's capacitance
xmhp OUTP GHP SH VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmhn OUTN GHN SH VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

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
