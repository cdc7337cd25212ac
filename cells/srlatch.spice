.subckt srlatch VDD VSS S R Q QB

* nor for q
* QB, the later input, sits next to the output
XPQ1 PQ R VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPQ2 Q QB PQ VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drawn as two fingers of W=0.5, one in each nmos row, crossed with NB1 about the
* cell's centre
XNQ1 Q R VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* feedback device: hold only, a nor latch has no ratioed write
XNQ2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nor for qb
XPB1 PB S VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 QB Q PB VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1 QB S VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends srlatch
