* strongarm: clocked StrongARM latch, NMOS input pair, PMOS reset, output inverters whose PMOS are sourced from the opposite output.
* Evaluates while CLK is high, resets while CLK is low (DP, DN, X, Y to VDD; S, R low).
* S goes high when V(IP) > V(IN) at the rising CLK edge, R when V(IP) < V(IN).
* Inputs: preamplifier outputs, common mode 1.0 to 1.65 V, 16 kOhm || 90 fF a node.
* Junctions: ad = as = W*0.29, pd = ps = 2*(W+0.29) (single finger, until drawn), but the pair.
.subckt strongarm VDD VSS CLK IP IN S R
* clocked tail: in triode while CLK is high, a resistor under the pair's common source. L=0.6
* limits the current at the fast corners, so that the pair keeps a high gm/ID at ff_hot's
* 1.55 V input common mode and its integration gain divides the latch's mismatch (offset);
* W=2 keeps CLK to S at 1.40 ns at ss_hot with a 1.0 V input common mode (speed, limit 1.5)
XMT T CLK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: W*L = 4.8 um2 each, 1.83 mV sigma a device with the kit's small-size factors
* (offset: 2.6 mV for the pair); W/L = 53 for a low overdrive, a high gm/ID, at the high
* common mode. Junctions as two fingers with a shared drain, as it will be drawn:
* ad = 0.29*W/2, as = 0.29*W
XM1 X IP T VSS sky130_fd_pr__nfet_01v8 W=16 L=0.3 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM2 Y IN T VSS sky130_fd_pr__nfet_01v8 W=16 L=0.3 ad=2.32 as=4.64 pd=16.58 ps=33.16
* cross-coupled NMOS: W*L = 1 um2, 4.3 mV sigma a device, reaching the input at x0.30 at
* ff_hot (x0.12 at ss_hot): about 1.8 mV for the pair at ff_hot (offset)
XM3 DP DN X VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 DN DP Y VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled PMOS: restores the winning output to VDD; reaches the input at x0.03 only,
* so W*L = 0.45 um2 (8.7 mV a device) costs 0.4 mV (offset); small for the output load (speed)
XM5 DP DN VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 DN DP VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
* reset switches: minimum devices, 10 ns of reset is ample
XM7 DP CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 DN CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9 X CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 Y CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output inverters, S = not DP, R = not DN, each PMOS sourced from the opposite output
* (design review R5): S can rise only when DN - DP > |Vtp|, R only when DP - DN > |Vtp|,
* so S and R are never high together, and neither rises while DP and DN sag together.
* A plain inverter with its trip point at 0.3*VDD at ss_cold needs an NMOS 50x the PMOS's
* W/L (the NMOS is subthreshold at 0.49 V, -40 C) and rises in 3.6 ns: see design notes.
* NMOS: min width, holds S low in reset and while DP is high; PMOS: W=1.5 raises S (about
* 8 fF with the NOR input) in about 0.15 ns at ss_hot
XMIN1 S DP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP1 S DP DN VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIN2 R DN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP2 R DN DP VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* estimated wire load until drawn
CWDP DP VSS 2f
CWDN DN VSS 2f
CWX X VSS 1f
CWY Y VSS 1f
CWS S VSS 2f
CWR R VSS 2f
.ends strongarm
