.subckt strongarm VDD VSS CLK IP IN S R

* clocked tail
* L=0.6 holds the pair at a high gm/ID at the fast corners' 1.55 V input common mode
XMT T CLK VSS VSS sky130_fd_pr__nfet_01v8 W=2.8 L=0.6 ad=1.12 as=1.12 pd=6.4 ps=6.4

* input pair
* four fingers of 4 um
XM1 X IP T VSS sky130_fd_pr__nfet_01v8 W=16 L=0.3 nf=4 ad=2.32 as=4.06 pd=17.16 ps=30.03
XM2 Y IN T VSS sky130_fd_pr__nfet_01v8 W=16 L=0.3 nf=4 ad=2.32 as=4.06 pd=17.16 ps=30.03

* cross-coupled pairs
* minimum length for regeneration against the drawn wiring, width for the offset
* four fingers a device, each its own instance as Magic extracts it: W=8 nf=4 takes
* another model bin, 15 % stronger at tt and with a negative Eta0 at ff
XM3A DP DN X VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XM3B DP DN X VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XM3C DP DN X VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XM3D DP DN X VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XM4A DN DP Y VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XM4B DN DP Y VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XM4C DN DP Y VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XM4D DN DP Y VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XM5A DP DN VDD VDD sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 ad=0.18125 as=0.3625 pd=1.54 ps=3.08
XM5B DP DN VDD VDD sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 ad=0.18125 as=0.3625 pd=1.54 ps=3.08
XM5C DP DN VDD VDD sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 ad=0.18125 as=0.3625 pd=1.54 ps=3.08
XM5D DP DN VDD VDD sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 ad=0.18125 as=0.3625 pd=1.54 ps=3.08
XM6A DN DP VDD VDD sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 ad=0.18125 as=0.3625 pd=1.54 ps=3.08
XM6B DN DP VDD VDD sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 ad=0.18125 as=0.3625 pd=1.54 ps=3.08
XM6C DN DP VDD VDD sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 ad=0.18125 as=0.3625 pd=1.54 ps=3.08
XM6D DN DP VDD VDD sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 ad=0.18125 as=0.3625 pd=1.54 ps=3.08

* reset switches
XM7 DP CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 DN CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9 X CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 Y CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output inverters
* each PMOS takes its source from the opposite latch node, so S and R never rise together
XMIN1 S DP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP1 S DP DN VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIN2 R DN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP2 R DN DP VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends strongarm
