.subckt grulatch VDD VSS INP INN CLK IBIAS TH_NEG TH3 TH2 TH1 TH0 HYST_EN OUT
xbias VDD VSS IBIAS VBN VBP VBPC bias
* OUTP rises with INP
xpre VDD VSS INP INN VBN OUTP OUTN preamp
* OUT is Q
xdac VDD VSS VBP VBPC TH_NEG TH3 TH2 TH1 TH0 HYST_EN OUT QB OUTP OUTN thdac
xsa VDD VSS CLK OUTP OUTN S R strongarm
xsr VDD VSS S R OUT QB srlatch
.ends grulatch
