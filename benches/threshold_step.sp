Grulatch threshold step: the bit 0 sign cascode's current at code 1 through a clock cycle
* device parameters need --schematic
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=1 hyst=0 vt_mv=1.2
vvd VD 0 pwl(0 -10m 20n -10m 20.1n {vt_mv*1m})
.include $ROOT/benches/common.inc
.save v(clk) v(out) v(xdut.outp) v(xdut.outn) v(xdut.xdac.sth0) @m.xdut.xdac.xmctn0.msky130_fd_pr__pfet_01v8[id]
.control
op
let t = abs(@m.xdut.xdac.xmctn0.msky130_fd_pr__pfet_01v8[id]) * 1e6
set idac_op_ua = "$&t"
let t = v(xdut.xdac.sth0)
set sth_op_v = "$&t"
tran 20p 110n

* 0.1 ns before the deciding edge at 70 ns, and the peaks of the reset kick at 60 ns
let idac = abs(@m.xdut.xdac.xmctn0.msky130_fd_pr__pfet_01v8[id])
meas tran idac_edge find idac at=69.95n
meas tran sth_edge find v(xdut.xdac.sth0) at=69.95n
meas tran outn_peak max v(xdut.outn) from=60n to=62n
meas tran sth_reset find v(xdut.xdac.sth0) at=60n
let idac_edge_ua = idac_edge * 1e6
let excess_pct = 100 * (idac_edge_ua / $idac_op_ua - 1)
let kick_over_sth_mv = 1000 * (outn_peak - sth_reset)
echo "idac_op_ua = $idac_op_ua"
echo "idac_edge_ua = $&idac_edge_ua"
echo "excess_pct = $&excess_pct"
echo "sth_op_v = $sth_op_v"
echo "sth_edge_v = $&sth_edge"
echo "kick_over_sth_mv = $&kick_over_sth_mv"
write threshold_step.raw v(clk) v(out) v(xdut.outp) v(xdut.outn) v(xdut.xdac.sth0) idac
.endc
.end
