* grulatch, extracted
.subckt grulatch VDD VSS INP INN VBN OUTP OUTN
C0 OUTP VSS 5f
C1 OUTP OUTN 2f
C2 OUTN VSS 4.5f
C3 VBN VSS 1000a
.ends
