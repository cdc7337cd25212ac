Grulatch DAC margins: vds - vdsat of the DAC devices at the trip points, hysteresis on
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=1
.param vpre_mv=-10 vtrial_mv=0
.csparam vddc={vdd}
vvd VD 0 pwl(0 {vpre_mv*1m} 20n {vpre_mv*1m} 20.1n {vtrial_mv*1m})
.include $ROOT/benches/common.inc
.save v(out) v(xdut.outp) v(xdut.outn)
.control
* positive codes from OUT = 0 and negative from OUT = 1, so that the hysteresis current
* shares the threshold's load
compose s_code values (0) (8) (-8) (15) (-15)
compose s_sign values (1) (1) (-1) (1) (-1)
let s_lo = 1.1 * s_code + 2 * s_sign - 6
let s_hi = 1.1 * s_code + 2 * s_sign + 6
let s_pre = s_code - 10 * s_sign
let s_hyst = 0 * s_code + 1
let s_hold = 0 * s_code + 2
let ntrials = 8
set tripfile = searches.trials
.endc
.include $ROOT/benches/search.inc
.control
* each trip point again, 0.05 mV on the held side, read in the settled half cycle; at
* code 0 the units and the sign cascodes carry no current and are left out
compose names values (0) (8) (-8) (15) (-15)
let worst_mv = 1000
let s = 0
while s < 5
  let code = s_code[s]
  let mag = abs(code)
  let neg = code lt 0
  let b3 = floor(mag / 8)
  let b2 = floor(mag / 4) - 2 * floor(mag / 8)
  let b1 = floor(mag / 2) - 2 * floor(mag / 4)
  let b0 = mag - 2 * floor(mag / 2)
  let pre = s_pre[s]
  let vt = s_trip[s] - 0.05 * s_sign[s]
  alterparam thneg = $&neg
  alterparam th3 = $&b3
  alterparam th2 = $&b2
  alterparam th1 = $&b1
  alterparam th0 = $&b0
  alterparam hyst = 1
  alterparam vpre_mv = $&pre
  alterparam vtrial_mv = $&vt
  reset
  tran 200p 68n
  let mu = vector(15)
  let mu[0] = abs(@m.xdut.xdac.xmu0_0.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmu0_0.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[1] = abs(@m.xdut.xdac.xmu1_0.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmu1_0.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[2] = abs(@m.xdut.xdac.xmu1_1.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmu1_1.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[3] = abs(@m.xdut.xdac.xmu2_0.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmu2_0.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[4] = abs(@m.xdut.xdac.xmu2_1.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmu2_1.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[5] = abs(@m.xdut.xdac.xmu2_2.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmu2_2.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[6] = abs(@m.xdut.xdac.xmu2_3.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmu2_3.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[7] = abs(@m.xdut.xdac.xmu3_0.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmu3_0.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[8] = abs(@m.xdut.xdac.xmu3_1.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmu3_1.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[9] = abs(@m.xdut.xdac.xmu3_2.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmu3_2.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[10] = abs(@m.xdut.xdac.xmu3_3.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmu3_3.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[11] = abs(@m.xdut.xdac.xmu3_4.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmu3_4.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[12] = abs(@m.xdut.xdac.xmu3_5.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmu3_5.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[13] = abs(@m.xdut.xdac.xmu3_6.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmu3_6.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[14] = abs(@m.xdut.xdac.xmu3_7.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmu3_7.msky130_fd_pr__pfet_01v8[vdsat]
  * units of the set bits only: an idle bit stands on a floating node
  let on = vector(15) * 0
  let on[0] = b0
  let on[1] = b1
  let on[2] = b1
  let on[3] = b2
  let on[4] = b2
  let on[5] = b2
  let on[6] = b2
  let on[7] = b3
  let on[8] = b3
  let on[9] = b3
  let on[10] = b3
  let on[11] = b3
  let on[12] = b3
  let on[13] = b3
  let on[14] = b3
  let unit_mv = 1000 * vecmin(mu * on + 10 * (1 - on))
  let hsrc_mv = 1000 * (abs(@m.xdut.xdac.xmh.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmh.msky130_fd_pr__pfet_01v8[vdsat])
  let cascn = abs(@m.xdut.xdac.xmctn.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmctn.msky130_fd_pr__pfet_01v8[vdsat]
  let cascp = abs(@m.xdut.xdac.xmctp.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmctp.msky130_fd_pr__pfet_01v8[vdsat]
  let steern = abs(@m.xdut.xdac.xmhn.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmhn.msky130_fd_pr__pfet_01v8[vdsat]
  let steerp = abs(@m.xdut.xdac.xmhp.msky130_fd_pr__pfet_01v8[vds]) - @m.xdut.xdac.xmhp.msky130_fd_pr__pfet_01v8[vdsat]
  let casc_mv = 1000 * cascn
  let steer_mv = 1000 * steern
  if neg
    let casc_mv = 1000 * cascp
    let steer_mv = 1000 * steerp
  end
  let load_mv = 1000 * (vddc - v(xdut.outn)[length(v(xdut.outn)) - 1])
  if neg
    let load_mv = 1000 * (vddc - v(xdut.outp)[length(v(xdut.outp)) - 1])
  end
  let least = min(min(unit_mv, hsrc_mv), min(casc_mv, steer_mv))
  if mag eq 0
    let least = min(hsrc_mv, steer_mv)
  end
  let tag = names[s]
  if tag lt 0
    let tag = -tag
    set key = m$&tag
  else
    set key = p$&tag
  end
  let tr = s_trip[s]
  echo "trip_mv_$key = $&tr"
  echo "load_mv_$key = $&load_mv"
  if mag gt 0
    echo "margin_unit_mv_$key = $&unit_mv"
    echo "margin_casc_mv_$key = $&casc_mv"
  end
  echo "margin_hsrc_mv_$key = $&hsrc_mv"
  echo "margin_steer_mv_$key = $&steer_mv"
  echo "margin_mv_$key = $&least"
  let worst_mv = min(worst_mv, least)
  destroy all
  let s = s + 1
end
echo "margin_mv = $&worst_mv"
.endc
.end
