Grulatch DAC margins: vds - vdsat of the DAC devices at the trip points, hysteresis on
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=1
.param vpre_mv=-10 vtrial_mv=0
.csparam vddc={vdd}
vvd VD 0 pwl(0 {vpre_mv*1m} 20n {vpre_mv*1m} 20.1n {vtrial_mv*1m})
.include $ROOT/benches/common.inc
.include $ROOT/benches/dac_replicas.inc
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
  let mu = vector(4)
  let mu[0] = abs(@m.xru0.msky130_fd_pr__pfet_01v8[vds]) - @m.xru0.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[1] = abs(@m.xru1.msky130_fd_pr__pfet_01v8[vds]) - @m.xru1.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[2] = abs(@m.xru2.msky130_fd_pr__pfet_01v8[vds]) - @m.xru2.msky130_fd_pr__pfet_01v8[vdsat]
  let mu[3] = abs(@m.xru3.msky130_fd_pr__pfet_01v8[vds]) - @m.xru3.msky130_fd_pr__pfet_01v8[vdsat]
  * units of the set bits only: an idle bit stands on a floating node
  let on = vector(4) * 0
  let on[0] = b0
  let on[1] = b1
  let on[2] = b2
  let on[3] = b3
  let unit_mv = 1000 * vecmin(mu * on + 10 * (1 - on))
  let hsrc_mv = 1000 * (abs(@m.xrh.msky130_fd_pr__pfet_01v8[vds]) - @m.xrh.msky130_fd_pr__pfet_01v8[vdsat])
  let cascn = abs(@m.xrcn.msky130_fd_pr__pfet_01v8[vds]) - @m.xrcn.msky130_fd_pr__pfet_01v8[vdsat]
  let cascp = abs(@m.xrcp.msky130_fd_pr__pfet_01v8[vds]) - @m.xrcp.msky130_fd_pr__pfet_01v8[vdsat]
  let steern = abs(@m.xrsn.msky130_fd_pr__pfet_01v8[vds]) - @m.xrsn.msky130_fd_pr__pfet_01v8[vdsat]
  let steerp = abs(@m.xrsp.msky130_fd_pr__pfet_01v8[vds]) - @m.xrsp.msky130_fd_pr__pfet_01v8[vdsat]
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
