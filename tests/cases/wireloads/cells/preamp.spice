.subckt preamp VDD VSS INP INN VBN OUTP OUTN
.ends preamp
