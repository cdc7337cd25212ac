Grulatch pins: IBIAS compliance and the switching level of the static pins
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
.csparam vddc={vdd}
vvd VD 0 0
.include $ROOT/benches/common.inc
.control
* compliance: the IBIAS pin's voltage and its room below VDD, at 10 uA
op
let vib = v(ibias)
let room = vddc - v(ibias)
echo "ibias_v = $&vib"
echo "ibias_room_v = $&room"

* static pins: the level at which TH0's input inverter, the DAC's first gate, switches
dc vth0 0 $&vddc 0.002
meas dc th0_switch_v when v(xdut.xdac.th0b)=$&vddc/2 fall=1
let rel = th0_switch_v / vddc
echo "th0_switch_rel = $&rel"
.endc
.end
