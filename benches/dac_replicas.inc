* Replicas of the DAC's devices in the channel xdut. The extracted DAC renumbers its
* devices, so each replica copies the terminal voltages of the drawn device through
* unit-gain sources, and its vds and vdsat are the drawn device's. A bit's units share
* gate, source and drain, and so one replica stands for them all.
erbody rvdd 0 VDD 0 1

* units, bits 0 to 3
eru0d ru0d 0 xdut.xdac.sth0 0 1
eru0g ru0g 0 xdut.xdac.g0 0 1
xru0 ru0d ru0g rvdd rvdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
eru1d ru1d 0 xdut.xdac.sth1 0 1
eru1g ru1g 0 xdut.xdac.g1 0 1
xru1 ru1d ru1g rvdd rvdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
eru2d ru2d 0 xdut.xdac.sth2 0 1
eru2g ru2g 0 xdut.xdac.g2 0 1
xru2 ru2d ru2g rvdd rvdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
eru3d ru3d 0 xdut.xdac.sth3 0 1
eru3g ru3g 0 xdut.xdac.g3 0 1
xru3 ru3d ru3g rvdd rvdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hysteresis source
erhd rhd 0 xdut.xdac.sh 0 1
erhg rhg 0 xdut.vbp 0 1
xrh rhd rhg rvdd rvdd sky130_fd_pr__pfet_01v8 W=8.25 L=1 ad=2.3925 as=2.3925 pd=17.08 ps=17.08

* bit 3's sign cascodes
ercs rcs 0 xdut.xdac.sth3 0 1
ercnd rcnd 0 xdut.outn 0 1
ercng rcng 0 xdut.xdac.gtn3 0 1
xrcn rcnd rcng rcs rvdd sky130_fd_pr__pfet_01v8 W=2.145 L=0.6 nf=2 ad=0.311 as=0.389 pd=2.725 ps=3.41
ercpd rcpd 0 xdut.outp 0 1
ercpg rcpg 0 xdut.xdac.gtp3 0 1
xrcp rcpd rcpg rcs rvdd sky130_fd_pr__pfet_01v8 W=2.145 L=0.6 nf=2 ad=0.311 as=0.389 pd=2.725 ps=3.41

* steering cascodes
erss rss 0 xdut.xdac.sh 0 1
ersng rsng 0 xdut.xdac.ghn 0 1
xrsn rcnd rsng rss rvdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
erspg rspg 0 xdut.xdac.ghp 0 1
xrsp rcpd rspg rss rvdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
