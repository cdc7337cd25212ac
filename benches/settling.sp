Grulatch settling: the channel's input-to-preamplifier-output time constant
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
vvd VD 0 dc 0 ac 1
.include $ROOT/benches/common.inc
.control
ac dec 50 1k 10G
let g = abs(v(xdut.outp) - v(xdut.outn))
meas ac gain find g at=1k
let g3 = gain / sqrt(2)
meas ac f3db when g=g3
let tau_ns = 1e9 / (2 * pi * f3db)
echo "tau_ns = $&tau_ns"
.endc
.end
