* Grulatch bias: every bias of the channel from the one bench current.
*
* Pins: VDD VSS supply; IBIAS 10 uA pushed in by the bench; VBN gate of the NMOS unit
* (nfet_01v8 W=2 L=1 carries 10 uA with its drain at about 0.45 V; the preamplifier's
* tail is 6 such units in one device); VBNC gate of its cascode; VBP, VBPC gate of the
* DAC's PMOS units and of their cascodes (low-voltage PMOS cascode mirror).
*
* NMOS side: single-branch wide-swing cascode. IBIAS flows through RB into the cascode
* MN2 and the reference MN1; the gate of MN1 (VBN) is the drain of MN2 and the gate of MN2
* (VBNC) is the top of RB, so V_DS(MN1) = I*RB - (V_GS2 - V_GS1), about 0.45 V at tt,
* 0.37 to 0.51 V over the corners: the preamplifier tail's own drain range, so the tail
* copies 60 uA without a cascode of its own.
* PMOS side: MN3/MN4 copy 10 uA into the reference MP1 with its cascode MP2 (VBP at the
* drain of MP2, wide-swing); MP3, a diode fed by MN5, sets VBPC so that MP1, and every DAC
* unit, sits at V_SD 0.09 to 0.14 V (saturated, vdsat 0.05 to 0.08 V): the unit plus its
* cascode fit in 0.25 V (design review R8).
*
* Start-up: no loop in this cell feeds back on itself (no beta multiplier); every branch
* is a copy of the current that the bench forces into IBIAS, so the only operating point
* is the biased one and nothing is needed to leave a zero-current state.
*
* Supply current besides IBIAS at tt: MP1 branch 10 uA + MP3 branch about 8 uA = 17.8 uA.
*
* Junction areas: ad = as = W*0.29, pd = ps = 2*(W+0.29) on every MOS.
.subckt bias VDD VSS IBIAS VBN VBNC VBP VBPC

* --- NMOS wide-swing reference ------------------------------------------------------
* The IBIAS pin is the cascode gate node: a metal short, written as a 0 V source.
vshort IBIAS VBNC 0
* RB: res_high_po W=0.35 L=36 (about 37 kOhm): I*RB sets V_DS(MN1) 0.44 V at tt (0.37 to
* 0.51 V over the corners, RB following the poly corner).
xrb VBNC VBN VSS sky130_fd_pr__res_high_po W=0.35 L=36
* MN1: the NMOS unit itself, W=2 L=1, the device the preamplifier tail is 6 of.
xmn1 nd1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MN2: cascode, W/L=16 for vdsat about 0.09 V: its V_DS = V_GS1 - V_DS1 is 0.22 V at least.
xmn2 VBN VBNC nd1 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* --- 10 uA copy into the PMOS reference ----------------------------------------------
* MN3 = MN1 and MN4 = MN2, so MN3 sits at the same V_DS: 10 uA exactly. At ss_cold VBP is
* only about 0.5 V, MN4 then drops out of saturation but MN3 keeps V_DS near 0.45 V.
xmn3 nd3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4 VBP VBNC nd3 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* --- PMOS reference: THE MIRROR RATIO OF THE DAC -------------------------------------
* MP1 is M copies of the DAC unit (pfet_01v8 W=8 L=1, in thdac.spice); same W, so that the
* narrow-width shift of V_T (about 7 mV between W=8 and W=170) does not enter the ratio:
*   I_unit = 10 uA / M = 10 uA / 21 = 0.476 uA     (LSB 1.0 mV at gm 470 uS)
*   I_hyst = I_unit * 15/8 = 0.893 uA              (width 3.8 mV at gm 465 uS)
* To retune both (they scale together, as 1/gm of the pair does): M = 10 uA / I_unit.
xmp1 ps1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 m=21 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MP2: cascode at the current density of the DAC cascodes at full scale (0.055 uA/sq,
* W/L=180 at 10 uA, L=0.5 like theirs), so VBPC puts the units where MP1 is.
xmp2 VBP VBPC ps1 VDD sky130_fd_pr__pfet_01v8 W=90 L=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58

* --- VBPC: diode MP3 fed by MN5 ---------------------------------------------------------
* MN5: W=1.6 L=1, 0.8 of the unit: about 8 uA; MN6 cascodes it (drops out at ss_cold,
* harmless). 8 uA rather than 5 uA so that MP3 holds VBPC against the steering charge
* of thdac (about 1.4 uA average at 25 MHz toggling: +15 mV instead of +28 mV).
xmn5 n5 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmn6 VBPC VBNC n5 VSS sky130_fd_pr__nfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* MP3: V_SG3 = V_SG2 + V_SD1, W/L=11.2 at 8 uA (weak inversion, PTAT-like V_SD1, same L
* as MP2 so that the corners cancel): V_SD1 0.12 V at tt, 0.09 V cold, 0.14 V hot, which
* splits the 0.25 V with at least 24 mV to vdsat for the unit (cold) and cascode (hot).
xmp3 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=5.6 L=0.5 ad=1.624 as=1.624 pd=11.78 ps=11.78

.ends bias
