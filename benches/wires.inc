* wire loads between the blocks: the macro's extracted capacitance on each net less the
* share that the leaves' own extractions already carry, lumped to VSS (design notes, note 59)

* preamplifier outputs: met4 from the DAC straight down, and across to the StrongARM
* OUTP 29.36 fF on the macro less 25.64 fF in the preamplifier, DAC and StrongARM, 1.07 fF of it to OUTN
cw_outp OUTP VSS 2.65f
* OUTN 30.29 fF on the macro less 26.40 fF in the leaves, 1.07 fF of it to OUTP
cw_outn OUTN VSS 2.82f
* OUTP to OUTN 7.41 fF on the macro less 6.34 fF inside the leaves
cw_outpn OUTP OUTN 1.07f

* sensor pins from the west edge to the input trunks, met4 past the bias
* INP 21.11 fF on the macro less 16.71 fF in the preamplifier
cw_inp INP VSS 4.40f
* INN 21.33 fF on the macro less 16.78 fF in the preamplifier
cw_inn INN VSS 4.55f

* bias lines in met4
* VBN 23.18 fF on the macro less 20.04 fF in the bias and the preamplifier
cw_vbn VBN VSS 3.14f
* VBP 83.18 fF on the macro less 75.72 fF in the bias and the DAC
cw_vbp VBP VSS 7.46f
* VBPC 57.84 fF on the macro less 48.99 fF in the bias and the DAC
cw_vbpc VBPC VSS 8.85f
* IBIAS 14.22 fF on the macro less 12.97 fF in the bias
cw_ibias IBIAS VSS 1.25f

* StrongARM outputs to the NOR latch
* S 6.76 fF on the macro less 5.26 fF in the StrongARM and the NOR latch
cw_s S VSS 1.50f
* R 6.95 fF on the macro less 5.48 fF in the StrongARM and the NOR latch
cw_r R VSS 1.47f

* decision back to the DAC's steering, and OUT to its pin
* OUT 42.94 fF on the macro less 37.54 fF in the DAC and the NOR latch
cw_out OUT VSS 5.40f
* QB 36.90 fF on the macro less 32.51 fF in the DAC and the NOR latch
cw_qb QB VSS 4.39f

* clock pin from the south edge to the StrongARM
* CLK 12.44 fF on the macro less 10.60 fF in the StrongARM
cw_clk CLK VSS 1.84f
