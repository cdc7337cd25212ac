Grulatch settling: the channel's input-to-preamplifier-output time constant
* Architecture "Preamp settling" and design review R6: an .ac run from the sensor's
* differential source VD to V(OUTP) - V(OUTN) inside the channel (sensor's 2 kOhm, the
* real StrongARM and DAC loads, CLK low), printing the DC gain and the single-pole time
* constant 1 / (2 pi f_3dB), input pole included.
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
