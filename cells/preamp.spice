* Grulatch preamplifier: nfet_01v8_lvt pair, res_high_po loads, one-device NMOS tail,
* cross-coupled neutralisation capacitors. OUTP rises with INP (OUTP is the INN device's drain).
*
* Sizes of the pair and the loads come from the sizer's printout
* (python3 -m grulatch.sizer --tables build/tables; gm/ID method of Cortes, Fabris, Bampi,
* "Analysis and design of amplifiers and comparators in CMOS 0.35 um technology", Section 4):
*   pair  nfet_01v8_lvt W=37.32 L=1.75 a side, 4 fingers of W=9.33, W*L = 65.3 um2,
*         gm/ID 16.0 at 30 uA at tt (sizer: gain 7.25 at 16.0 k; 7.36 simulated with the
*         drawn 16.3 k loads); offset RSS 1.28 mV <= 1.3 mV at the worst corners (review R3)
*   loads res_high_po W=0.69, 16.0 kOhm at tt for V_load 0.48 V at 30 uA; drawn L=33.4
*         (16.3 kOhm, V_load 0.487 V) so that W*L = 23.05 um2 >= 23 um2 (the sizer counts
*         body squares only, 23.5 um2; the kit's heads and width bias shorten L for 16.0 k)
*   tail  nfet_01v8 W=12 L=1 nf=6: 6 bias units (W=2 L=1 at 10 uA) -> 60 uA
* Every MOS carries junction areas: ad = as = W*0.29, pd = ps = 2*(W+0.29) (one finger each,
* not yet shared; the drawn pair will share diffusions and lower them).

.subckt preamp VDD VSS INP INN VBN OUTP OUTN

* Input pair. Each half is four separate instances, so that every finger draws its own
* mismatch (interdigitated common-centroid ABBA/BAAB in the layout). W=9.33 L=1.75 a finger
* from the sizer: W/L = 21.3 a side for gm/ID 16.0 at 30 uA (tt); L=1.75 is the shortest
* that gives the 65 um2 a side that the offset budget needs (sigma_pair 0.96 mV).
xm1a OUTN INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=2.706 as=2.706 pd=19.24 ps=19.24
xm1b OUTN INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=2.706 as=2.706 pd=19.24 ps=19.24
xm1c OUTN INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=2.706 as=2.706 pd=19.24 ps=19.24
xm1d OUTN INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=2.706 as=2.706 pd=19.24 ps=19.24
xm2a OUTP INN CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=2.706 as=2.706 pd=19.24 ps=19.24
xm2b OUTP INN CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=2.706 as=2.706 pd=19.24 ps=19.24
xm2c OUTP INN CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=2.706 as=2.706 pd=19.24 ps=19.24
xm2d OUTP INN CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=2.706 as=2.706 pd=19.24 ps=19.24

* Neutralisation: INP to OUTP and INN to OUTN, each matched to the Cgd of the pair half on
* the other side. Pair devices' own type with drain and source tied to the output: the gate
* sits below the output (channel off), so each is two gate overlaps of the same kind, at the
* same gate-to-drain voltage, as the pair's drain overlap, and tracks it over corners.
* Two fingers a side, L=0.35 (the kit's shortest lvt, so the off channel adds the least).
* Only at ss_hot (vcm 1.15 V, output 1.03 V) does the gate sit above the output (+0.12 V),
* where the channel's weak-inversion charge adds about 40 % to the overlaps: at W=9.33 (exact
* at tt: 9.49 fF against the pair's 9.52 fF) ss_hot was over-neutralised by 26 %. W=8.26 a
* finger balances the error between tt (-12 %) and ss_hot (+12 %); the other corners sit
* between (see c_neut_ff and cgd_pair_ff of benches/blocks/preamp_r1.sp).
xn1a OUTP INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=8.26 L=0.35 ad=2.395 as=2.395 pd=17.1 ps=17.1
xn1b OUTP INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=8.26 L=0.35 ad=2.395 as=2.395 pd=17.1 ps=17.1
xn2a OUTN INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=8.26 L=0.35 ad=2.395 as=2.395 pd=17.1 ps=17.1
xn2b OUTN INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=8.26 L=0.35 ad=2.395 as=2.395 pd=17.1 ps=17.1

* Loads: res_high_po W=0.69 (the narrowest kit width whose ~49 squares reach 23 um2; sizer).
* L=33.4: W*L = 23.05 um2 >= 23 um2 for the load mismatch (0.46 mV at 125 C, review R3);
* 16.3 kOhm at tt (16.0 kOhm at L=32.85 would be 22.7 um2), V_load 0.487 V at 30 uA.
xr1 VDD OUTP VSS sky130_fd_pr__res_high_po W=0.69 L=33.4
xr2 VDD OUTN VSS sky130_fd_pr__res_high_po W=0.69 L=33.4

* Tail: ONE nfet_01v8 W=12 L=1 drawn as nf=6 fingers of W=2, the bias block's unit
* (W=2 L=1 at 10 uA) six times -> 60 uA; the same L and finger width as the unit so that
* it mirrors it (the kit's models are binned by finger width: W=12 nf=1 copies 6.7x, not 6x).
* VDS - Vdsat >= 0.14 V at ss_cold (sizer).
xmt CS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Output node capacitance: no explicit capacitor. The first cut's MIM (25 fF a node) was
* sized when the StrongARM and DAC loads were estimates of 15 fF; with the real StrongARM
* pair (W=16 L=0.3) and DAC cascodes (W=64) connected, the channel's input-to-output time
* constant (benches/settling.sp) is 2.31 ns at tt and 2.93 ns at ss_hot with the MIM, and
* the first decision after a 50 mV overload fails at ss_hot (benches/recovery.sp;
* docs/design-notes.md, note 16). Without it: 1.96 ns at tt, 2.42 ns at ss_hot (input
* pole included). The devices alone (pair and neutraliser junctions and overlaps,
* resistor, StrongARM inputs, DAC drains) and the wire estimate keep the node above
* 50 fF for kT/C: input noise 217 uV rms at worst (ff_hot, 125 C; run-4 in docs/review.md).
cw1 OUTP VSS 10f   $ estimated wire load until drawn
cw2 OUTN VSS 10f   $ estimated wire load until drawn

.ends preamp
