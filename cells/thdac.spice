* Grulatch threshold and hysteresis current DAC (thdac).
*
* Pins: VDD VSS supply; VBP, VBPC from bias (unit gate and cascode gate); TH_NEG TH3..TH0
* static threshold sign and magnitude; HYST_EN static, 1 = hysteresis on; Q, QB the held
* decision from the NOR latch (0/VDD); OUTP, OUTN the preamplifier's load nodes, each
* 16 kOhm to VDD: a current sourced into a node raises it and moves the trip point by I/gm.
*
* Threshold: 15 PMOS units (pfet_01v8 W=8 L=1, one instance per unit so that each has its
* own mismatch draw), 1-2-4-8, each bit switched at its gates (VBP = on, VDD = off, so
* code 0 carries no current at all). Their drains meet at STH, which one of two cascodes
* passes to OUTN (TH_NEG = 0: OUT = 1 needs V(INP)-V(INN) > code*LSB) or to OUTP
* (TH_NEG = 1); at code 0 both are off. The cascode is the switch: its gate is VBPT (VBPC, low-passed) when on and
* VDD when off, so every device that carries DAC current stays saturated with 0.25 V
* across (design review R8): unit V_SD 0.09 to 0.14 V (set by bias), cascode the rest.
* Unit current 0.475 uA at tt: the mirror ratio lives in bias.spice (m of MP1).
*
* Hysteresis: one source MH (2 x W=7.5 L=1 = 15/8 units, 0.89 uA) into a pair of cascode
* switches, to OUTP when Q = 1 (keeps OUT = 1), to OUTN when Q = 0, dumped to VSS by MHD
* when HYST_EN = 0. The gates of the pair are driven between VBPC and VDD through
* resistors from VDD or VBPC (R*C of the gate node about 1 ns: 10-90 % edges 2.1 to 3.4 ns
* over the corners), and dummies on the opposite gates cancel their Cgd feed-through into
* the loads (design review R4).
*
* Logic: minimum-size static gates on the static pins and on Q/QB (no DC current).
* Junction areas: ad = as = W*0.29, pd = ps = 2*(W+0.29) on every MOS.
.subckt thdac VDD VSS VBP VBPC TH_NEG TH3 TH2 TH1 TH0 HYST_EN Q QB OUTP OUTN

* --- threshold units: 2^k instances per bit k, gates Gk ---------------------------------
* Unit: W/L=8 at 0.475 uA (0.06 uA/sq, weak inversion): vdsat 0.05-0.08 V; W*L=8 um2 keeps
* sigma(I)/I near 3.5 % a unit (0.04 LSB at full scale).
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

* --- bit switches: Gk = VBP through a transmission gate when THk = 1, else pulled to VDD --
* Minimum size: static, they only charge the unit gates once.
* bit 0
xib0n TH0B TH0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib0p TH0B TH0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb0n G0 TH0 VBP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb0p G0 TH0B VBP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xub0 G0 TH0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
xib1n TH1B TH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib1p TH1B TH1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb1n G1 TH1 VBP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb1p G1 TH1B VBP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xub1 G1 TH1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
xib2n TH2B TH2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib2p TH2B TH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb2n G2 TH2 VBP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb2p G2 TH2B VBP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xub2 G2 TH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
xib3n TH3B TH3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib3p TH3B TH3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtb3n G3 TH3 VBP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtb3p G3 TH3B VBP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xub3 G3 TH3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- threshold sign: cascode switches STH -> OUTN (TH_NEG = 0) or STH -> OUTP (TH_NEG = 1) --
* W/L=128 at full scale (7 uA, 0.055 uA/sq, the density of MP2 in bias), so STH sits where
* the bias reference puts it: vdsat 0.05-0.08 V with 0.11 to 0.16 V across.
xinegn NEGB TH_NEG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinegp NEGB TH_NEG VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmctn OUTN GTN STH VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmctp OUTP GTP STH VDD sky130_fd_pr__pfet_01v8 W=64 L=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* A sign cascode is on only when the code is not 0: at code 0 a cascode biased on with
* no current leaves STH floating, and STH then trades charge with the load it is tied to
* whenever the StrongARM kicks the loads (a systematic offset that followed TH_NEG:
* +0.34 / -0.91 mV at ff_hot; docs/design-notes.md). NZ = NAND4(TH3B..TH0B) = 1 for any
* code but 0; ENN = NZ AND NOT TH_NEG; ENP = NZ AND TH_NEG. Static, minimum size.
xnz1 NZ TH0B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnz2 NZ TH1B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnz3 NZ TH2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnz4 NZ TH3B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnz5 NZ TH0B nz1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnz6 nz1 TH1B nz2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnz7 nz2 TH2B nz3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnz8 nz3 TH3B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ENNB = NAND(NEGB, NZ), ENN its complement
xenn1 ENNB NEGB enn1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn2 enn1 NZ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn3 ENNB NEGB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn4 ENNB NZ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn5 ENN ENNB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn6 ENN ENNB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ENPB = NAND(TH_NEG, NZ), ENP its complement
xenp1 ENPB TH_NEG enp1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp2 enp1 NZ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp3 ENPB TH_NEG VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp4 ENPB NZ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp5 ENP ENPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp6 ENP ENPB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* GTN = VBPT when ENN, else VDD; GTP = VBPT when ENP, else VDD.
xttnn GTN ENN VBPT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xttnp GTN ENNB VBPT VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xutn GTN ENN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xttpn GTP ENP VBPT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xttpp GTP ENPB VBPT VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xutp GTP ENP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- hysteresis source and its steering pair ----------------------------------------------
* MH: 15/8 of a unit as two W=7.5 L=1 fingers (unit width, so no narrow-width V_T shift):
* 0.89 uA at tt, width 2*I/gm = 3.8 mV at gm 465 uS.
xmh SH VBP VDD VDD sky130_fd_pr__pfet_01v8 W=7.5 L=1 m=2 ad=2.175 as=2.175 pd=15.58 ps=15.58

* Steering cascodes: W/L=16 at 0.89 uA, the density of the threshold cascodes.
xmhp OUTP GHP SH VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmhn OUTN GHN SH VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Neutralisation: the gates of the pair swing in opposite directions, so a dummy on the
* other gate, with the overlap of the steering device's Cgd, cancels its feed-through into
* each load. Off at every corner (V_SG = V(OUTx) - VBPC < 0.7 V < |V_T|): source and drain
* shorted. W=7 (two overlaps, about the Cgd of the W=8 switch in saturation plus its
* share through SH) was tuned in thdac_kick: least kick over the five corners (W=4 to 10 tried).
xmkp OUTP GHN OUTP VDD sky130_fd_pr__pfet_01v8 W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmkn OUTN GHP OUTN VDD sky130_fd_pr__pfet_01v8 W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
* MHD: dump to VSS when HYST_EN = 0 (gate low); off when HYST_EN = 1. Small: its drain is VSS.
xmhd VSS HYST_EN SH VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- steering drivers: GHP = VBPC when Q & HYST_EN, GHN = VBPC when QB & HYST_EN ----------
* A NAND2 and an inverter make the selects; the gate node is pulled to VDD through RU or
* to VBPC through RD (a transmission gate). RU = RD = res_high_po W=0.35 L=50 (about
* 50 kOhm) with the gate node (about 25 fF) sets the 2 to 3 ns edges, and the two switches
* never short VDD to VBPC directly (RU + RD in series during the logic overlap).
* Pull-up W=1 and transmission gate W=2: a few kOhm, small against RU/RD at every corner
* (W=0.42 gave a 4.7 ns tail at ss_hot, where VBPC is low for the NMOS and high for the PMOS).
* side P: npsel = NAND(Q, HYST_EN), apsel = its complement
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
* side N: nnsel = NAND(QB, HYST_EN), ansel = its complement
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

* --- VBPT: the threshold cascodes' own copy of VBPC -----------------------------------------
* Each turn-on edge of the steering pair dumps the gate-node charge (about 28 fC) into VBPC:
* a bump of about 19 mV lasting some 20 ns. Taken straight to the threshold cascodes, their
* large Cgs turned it into a threshold-current glitch of 8 to 10 mV at the loads at
* full-scale code. VBPT is VBPC through a long-channel pass pair (L=10, about 0.2 to
* 0.5 MOhm; no DC current, only gates hang on VBPT, so its level is VBPC's) with CBPT: a
* low-pass of 0.3 to 1 us that the 20 ns bump does not get through (L=20 made ngspice fail
* to find the operating point at ss_cold). The average charge of continuous toggling
* (1.4 uA at 25 MHz) flows into VBPC, where MP3 of bias absorbs it: VBPC rises 14 to 17 mV.
xrtn VBPT VDD VBPC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrtp VBPT VSS VBPC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CBPT: PMOS capacitor, gate VBPT, channel at VDD (inverted: V_SG = V_SG of MP3 in bias), 1.7 pF.
xcbpt VDD VBPT VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
* CBPC: the same on VBPC itself, halving the bump that the steering edges make there.
xcbpc VDD VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends thdac
