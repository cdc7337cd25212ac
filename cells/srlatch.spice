* srlatch: NOR2 set-reset latch. S = 1 sets Q = 1, R = 1 resets it, S = R = 0 holds.
* Q = NOR(R, QB), QB = NOR(S, Q). Q is the channel's OUT: it drives the kit's
* sky130_fd_sc_hd__inv_1 plus about 5 fF of DAC steering drivers; QB about 5 fF.
* Junctions: ad = as = W*0.29, pd = ps = 2*(W+0.29) (single finger, until drawn).
.subckt srlatch VDD VSS S R Q QB
* Set (Q rises) takes two gates, S -> QB falls -> Q rises; reset (Q falls) one, R -> Q falls.
* Input NMOS W=1 (gates S, R): pull QB or Q down in about 0.1 ns at ss_hot against about 12 fF.
* Series PMOS W=2 (about 3x the NMOS mobility, two in series): raise Q into the inv_1, 5 fF of
* DAC drivers and 2 fF of wire in about 0.15 ns at ss_hot. Feedback NMOS W=0.5 (gates Q, QB):
* hold only, nothing fights them since a NOR latch has no ratioed write.
* NOR for Q: Q = NOR(R, QB); QB, the later input, sits next to the output
XPQ1 PQ R VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPQ2 Q QB PQ VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNQ1 Q R VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQ2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR for QB: QB = NOR(S, Q); the same sizes, so that set and reset are alike
XPB1 PB S VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 QB Q PB VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1 QB S VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* estimated wire load until drawn
CWQ Q VSS 2f
CWQB QB VSS 2f
.ends srlatch
