.subckt bias VDD VSS IBIAS VBN VBP VBPC

* nmos wide-swing reference
* IBIAS is the cascode gate node; RB sets V_DS of MN1 to I*RB - (V_GS2 - V_GS1)
xrb IBIAS VBN VSS sky130_fd_pr__res_high_po W=0.35 L=36
* the unit that the preamplifier tail copies six times
xmn1 nd1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=16 drawn as four fingers of W=4, crossed with MN4 about MN6
xmn2 VBN IBIAS nd1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 10 uA into the pmos reference
xmn3 nd3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drops out of saturation at ss_cold, where VBP is near 0.5 V; MN3 still copies
xmn4 VBP IBIAS nd3 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos reference
* m=21 copies of the DAC unit set I_unit = 10 uA / 21; same W as the unit, so the
* narrow-width V_T shift stays out of the ratio
xmp1 ps1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=21 ad=2.32 as=2.32 pd=16.58 ps=16.58
* at the current density of the DAC cascodes at full scale
* W=45 drawn as six fingers of W=7.5 beside the reference row
xmp2 VBP VBPC ps1 VDD sky130_fd_pr__pfet_01v8 W=7.5 L=0.5 m=6 ad=2.175 as=2.175 pd=16.58 ps=16.58

* vbpc diode
* 8 uA, not 5 uA: holds VBPC against the steering charge of the hysteresis drivers
xmn5 n5 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
* W=12 drawn as four fingers of W=3 between the MN2 and MN4 fingers
xmn6 VBPC IBIAS n5 VSS sky130_fd_pr__nfet_01v8 W=3 L=1 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* weak inversion at the cascode's L, so V_SD of MP1 tracks over corners (0.09 to 0.14 V)
* W=5.6 drawn as two fingers of W=2.8 about the drain
xmp3 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2.8 L=0.5 m=2 ad=0.812 as=0.812 pd=6.18 ps=6.18
.ends bias
