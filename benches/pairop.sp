Grulatch pair operating point: the pair's gm and id beside the hysteresis current
* device parameters need --schematic
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=1
vvd VD 0 0
.include $ROOT/benches/common.inc
.control
op
let gm_p = @m.xdut.xpre.xm1a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xpre.xm1b.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xpre.xm1c.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xpre.xm1d.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_p = @m.xdut.xpre.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xpre.xm1b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xpre.xm1c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xpre.xm1d.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_n = @m.xdut.xpre.xm2a.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xpre.xm2b.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xpre.xm2c.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xpre.xm2d.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_n = @m.xdut.xpre.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xpre.xm2b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xpre.xm2c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xpre.xm2d.msky130_fd_pr__nfet_01v8_lvt[id]
let ihyst = abs(@m.xdut.xdac.xmhp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xdac.xmhn.msky130_fd_pr__pfet_01v8[id])
let gm_us = (gm_p + gm_n) / 2 * 1e6
let id_ua = (id_p + id_n) / 2 * 1e6
let gmid = gm_us / id_ua
let ihyst_ua = ihyst * 1e6
let width_pred_mv = 2 * ihyst_ua / gm_us * 1e3
echo "gm_us = $&gm_us"
echo "id_ua = $&id_ua"
echo "gmid = $&gmid"
echo "ihyst_ua = $&ihyst_ua"
echo "width_pred_mv = $&width_pred_mv"
let vbpc_v = v(xdut.vbpc)
echo "vbpc_v = $&vbpc_v"
.endc
.end
