* wire loads between the blocks: the macro's extracted capacitance on each net less the
* share that the leaves' own extractions already carry, lumped to VSS (design notes, note 59)

* preamplifier outputs to the DAC and the StrongARM: met4 drops and met5 crossing, met4 to the StrongARM
* OUTP 43.87 fF on the macro less 38.28 fF in the preamplifier, DAC and StrongARM, 2.52 fF of it to OUTN
cw_outp OUTP VSS 3.07f
* OUTN 43.95 fF on the macro less 38.02 fF in the leaves, 2.52 fF of it to OUTP
cw_outn OUTN VSS 3.42f
* OUTP to OUTN 8.51 fF on the macro less 5.99 fF inside the leaves
cw_outpn OUTP OUTN 2.52f

* sensor pins from the west edge to the input trunks, met4 past the bias
* INP 20.98 fF on the macro less 16.71 fF in the preamplifier
cw_inp INP VSS 4.27f
* INN 21.17 fF on the macro less 16.78 fF in the preamplifier
cw_inn INN VSS 4.39f

* bias lines in met4
* VBN 23.37 fF on the macro less 20.04 fF in the bias and the preamplifier
cw_vbn VBN VSS 3.33f
* VBP 91.82 fF on the macro less 84.51 fF in the bias and the DAC
cw_vbp VBP VSS 7.31f
* VBPC 59.83 fF on the macro less 50.73 fF in the bias and the DAC
cw_vbpc VBPC VSS 9.10f
* IBIAS 14.22 fF on the macro less 12.97 fF in the bias
cw_ibias IBIAS VSS 1.25f

* StrongARM outputs to the NOR latch
* S 6.75 fF on the macro less 5.26 fF in the StrongARM and the NOR latch
cw_s S VSS 1.49f
* R 6.95 fF on the macro less 5.48 fF in the StrongARM and the NOR latch
cw_r R VSS 1.47f

* decision back to the DAC's steering, and OUT to its pin
* OUT 45.53 fF on the macro less 38.67 fF in the DAC and the NOR latch
cw_out OUT VSS 6.87f
* QB 38.08 fF on the macro less 32.49 fF in the DAC and the NOR latch
cw_qb QB VSS 5.59f

* clock pin from the south edge to the StrongARM
* CLK 12.44 fF on the macro less 10.60 fF in the StrongARM
cw_clk CLK VSS 1.84f
