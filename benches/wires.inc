* wire loads between the blocks, from the floorplan in the design notes
* met1 89, met2 81, met3 86 aF/um to substrate at 0.3 um width; met3 side by side 74 aF/um

* preamplifier outputs to the DAC and the StrongARM, 50 um of met3 side by side
cw_outp OUTP VSS 4.3f
cw_outn OUTN VSS 4.3f
cw_outpn OUTP OUTN 3.7f

* sensor pins to the pair, 15 um of met3
cw_inp INP VSS 1.3f
cw_inn INN VSS 1.3f

* bias lines, met2
cw_vbn VBN VSS 2.0f
cw_vbp VBP VSS 2.8f
cw_vbpc VBPC VSS 2.8f
cw_ibias IBIAS VSS 0.4f

* latch outputs, 8 um of met1
cw_s S VSS 0.7f
cw_r R VSS 0.7f

* decision back to the DAC's steering, and OUT to its pin, met2
cw_out OUT VSS 2.8f
cw_qb QB VSS 2.4f

* clock pin to the StrongARM, 10 um of met3
cw_clk CLK VSS 0.9f
