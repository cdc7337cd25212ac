* preamp, extracted
.subckt preamp VDD VSS INP INN VBN OUTP OUTN
C0 OUTP VSS 3f
C1 OUTN OUTP 1.5f
C2 OUTN VSS 3f
C3 VBN VSS 0.25f
.ends
