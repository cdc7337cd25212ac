Grulatch noise: input-referred noise of the preamplifier, schematic estimate
* architecture.md, Benches, "noise": .noise from the sensor's differential source VD to
* V(OUTP) - V(OUTN) inside the channel, 1 Hz to 10 GHz, integrated; over the DC gain
* of the same bench (an .ac point at 1 Hz). The sensor's 2 kOhm legs count. The row sets
* 125 C at every corner. CLK is held low (StrongARM in reset), code 0, hysteresis off.
* Default solver (KLU breaks .noise).
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
vvd VD 0 dc 0 ac 1
.include $ROOT/benches/common.inc
.control
ac lin 1 1 1
let gain = abs(v(xdut.outp) - v(xdut.outn))
* control variables outlive the plot; the noise plot cannot see the ac plot's vectors
set gain_dc = "$&gain"
noise v(xdut.outp, xdut.outn) vvd dec 20 1 10G
setplot noise2
let output_uv = onoise_total * 1e6
let input_uv = output_uv / $gain_dc
echo "gain = $gain_dc"
echo "output_uv = $&output_uv"
echo "input_uv = $&input_uv"
.endc
.end
