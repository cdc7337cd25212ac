.subckt grulatch VDD VSS INP INN VBN OUTP OUTN
xpre VDD VSS INP INN VBN OUTP OUTN preamp
.ends grulatch
