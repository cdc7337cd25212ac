Grulatch noise: input-referred noise of the preamplifier, schematic estimate
* default solver: KLU breaks .noise
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
vvd VD 0 dc 0 ac 1
.include $ROOT/benches/common.inc
.control
ac lin 1 1 1
let gain = abs(v(xdut.outp) - v(xdut.outn))
* the noise plot cannot see the ac plot's vectors: keep the gain in a variable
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
