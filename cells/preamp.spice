.subckt preamp VDD VSS INP INN VBN OUTP OUTN

* input pair, OUTP rises with INP
* four separate fingers a side, each its own mismatch draw; each d finger ends a row, its drain unshared
xm1a OUTN INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=1.353 as=1.353 pd=9.62 ps=9.62
xm1b OUTN INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=1.353 as=1.353 pd=9.62 ps=9.62
xm1c OUTN INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=1.353 as=1.353 pd=9.62 ps=9.62
xm1d OUTN INP CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=2.706 as=1.353 pd=19.24 ps=9.62
xm2a OUTP INN CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=1.353 as=1.353 pd=9.62 ps=9.62
xm2b OUTP INN CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=1.353 as=1.353 pd=9.62 ps=9.62
xm2c OUTP INN CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=1.353 as=1.353 pd=9.62 ps=9.62
xm2d OUTP INN CS VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=1.75 ad=2.706 as=1.353 pd=19.24 ps=9.62

* neutralisers
* W=9.33 so that each shares the drains of the pair fingers beside it
xn1a OUTP INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=0.35 ad=1.353 as=1.353 pd=9.62 ps=9.62
xn1b OUTP INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=0.35 ad=2.706 as=1.353 pd=19.24 ps=9.62
xn2a OUTN INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=0.35 ad=2.706 as=1.353 pd=19.24 ps=9.62
xn2b OUTN INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=9.33 L=0.35 ad=1.353 as=1.353 pd=9.62 ps=9.62

* loads, each two segments in series
* W*L of 22.3 um2 for the load mismatch; 1.11 um shorter than one L=33.4, as the second head adds its resistance
xr1a VDD OUTP_MID VSS sky130_fd_pr__res_high_po W=0.69 L=16.145
xr1b OUTP_MID OUTP VSS sky130_fd_pr__res_high_po W=0.69 L=16.145
xr2a VDD OUTN_MID VSS sky130_fd_pr__res_high_po W=0.69 L=16.145
xr2b OUTN_MID OUTN VSS sky130_fd_pr__res_high_po W=0.69 L=16.145

* tail
* six fingers of the bias unit's width, which the binned models need to copy it six times
xmt CS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

.ends preamp
