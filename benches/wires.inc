* wire loads between the blocks: the macro's extracted capacitance on each net less the
* share that the leaves' own extractions already carry, lumped to VSS (design notes, note 59);
* figures from python3 -m grulatch.wireloads after signoff extract of the macro and each leaf

* preamplifier outputs: met4 from the DAC straight down, and across to the StrongARM
* OUTP 26.15 fF on the macro less 22.84 fF in the preamplifier, DAC and StrongARM, 0.68 fF of it to OUTN
cw_outp OUTP VSS 2.62f
* OUTN 26.84 fF on the macro less 22.99 fF in the leaves, 0.68 fF of it to OUTP
cw_outn OUTN VSS 3.16f
* OUTP to OUTN 4.27 fF on the macro less 3.59 fF inside the leaves
cw_outpn OUTP OUTN 0.68f

* sensor pins from the west edge to the input trunks, met4 past the bias
* INP 21.10 fF on the macro less 16.71 fF in the preamplifier
cw_inp INP VSS 4.39f
* INN 21.26 fF on the macro less 16.78 fF in the preamplifier
cw_inn INN VSS 4.49f

* bias lines in met4
* VBN 23.05 fF on the macro less 20.04 fF in the bias and the preamplifier
cw_vbn VBN VSS 3.01f
* VBP 82.04 fF on the macro less 72.05 fF in the bias and the DAC
cw_vbp VBP VSS 9.98f
* VBPC 57.32 fF on the macro less 47.83 fF in the bias and the DAC
cw_vbpc VBPC VSS 9.49f
* IBIAS 14.22 fF on the macro less 12.97 fF in the bias
cw_ibias IBIAS VSS 1.25f

* StrongARM outputs to the NOR latch
* S 6.76 fF on the macro less 5.26 fF in the StrongARM and the NOR latch
cw_s S VSS 1.49f
* R 6.95 fF on the macro less 5.48 fF in the StrongARM and the NOR latch
cw_r R VSS 1.47f

* decision back to the DAC's steering, and OUT to its pin
* OUT 27.07 fF on the macro less 23.21 fF in the DAC and the NOR latch
cw_out OUT VSS 3.86f
* QB 24.04 fF on the macro less 21.19 fF in the DAC and the NOR latch
cw_qb QB VSS 2.85f

* clock pin from the south edge to the StrongARM
* CLK 12.44 fF on the macro less 10.60 fF in the StrongARM
cw_clk CLK VSS 1.83f
