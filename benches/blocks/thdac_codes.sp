* thdac_codes: static transfer of bias and thdac
* copy A into preamplifier-like loads, copy B with its outputs held at VDD - 0.25 V
.param neg=0 b3=0 b2=0 b1=0 b0=0 hen=0 qv=1
.csparam vddc={vdd}

* supplies, one a cell
vddba vdba 0 {vdd}
vdda vda 0 {vdd}
vddbb vdbb 0 {vdd}
vddb vdb 0 {vdd}
vddl vdl 0 {vdd}

* static pins, shared
vneg neg 0 {neg*vdd}
vth3 th3 0 {b3*vdd}
vth2 th2 0 {b2*vdd}
vth1 th1 0 {b1*vdd}
vth0 th0 0 {b0*vdd}
vhen hen 0 {hen*vdd}
vq q 0 {qv*vdd}
vqb qb 0 {(1-qv)*vdd}

* copy A, into the loads
iba 0 ibias_a 10u
xba vdba 0 ibias_a vbn_a vbp_a vbpc_a bias
xda vda 0 vbp_a vbpc_a neg th3 th2 th1 th0 hen q qb dp_a dn_a thdac
vmpa dp_a outp_a 0
vmna dn_a outn_a 0
rlp vdl outp_a 16k
rln vdl outn_a 16k
clp outp_a 0 90f
cln outn_a 0 90f
ipp outp_a 0 30u
ipn outn_a 0 30u
* vbn unit, drain held at 0.45 V
vt dt 0 0.45
xt dt vbn_a 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy B, outputs at VDD - 0.25 V
ibb 0 ibias_b 10u
xbb vdbb 0 ibias_b vbn_b vbp_b vbpc_b bias
xdb vdb 0 vbp_b vbpc_b neg th3 th2 th1 th0 hen q qb outp_b outn_b thdac
vfp outp_b 0 {vdd-0.25}
vfn outn_b 0 {vdd-0.25}

.control
* codes 0 1 2 4 8 15, hysteresis off
op
let t = i(vmpa)*1e6
set i_p0_ua = "$&t"
let t = i(vmna)*1e6
set i_n0_ua = "$&t"
alterparam b0=1
reset
op
let t = i(vmpa)*1e6
set i_p1_ua = "$&t"
let t = i(vmna)*1e6
set i_n1_ua = "$&t"
alterparam b0=0
alterparam b1=1
reset
op
let t = i(vmpa)*1e6
set i_p2_ua = "$&t"
let t = i(vmna)*1e6
set i_n2_ua = "$&t"
alterparam b1=0
alterparam b2=1
reset
op
let t = i(vmpa)*1e6
set i_p4_ua = "$&t"
let t = i(vmna)*1e6
set i_n4_ua = "$&t"
alterparam b2=0
alterparam b3=1
reset
op
let t = i(vmpa)*1e6
set i_p8_ua = "$&t"
let t = i(vmna)*1e6
set i_n8_ua = "$&t"
alterparam b0=1
alterparam b1=1
alterparam b2=1
reset
op
let t = i(vmpa)*1e6
set i_p15_ua = "$&t"
let t = i(vmna)*1e6
set i_n15_ua = "$&t"
* the same with TH_NEG = 1
alterparam neg=1
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
reset
op
let t = i(vmpa)*1e6
set i_pm0_ua = "$&t"
let t = i(vmna)*1e6
set i_nm0_ua = "$&t"
alterparam b0=1
reset
op
let t = i(vmpa)*1e6
set i_pm1_ua = "$&t"
let t = i(vmna)*1e6
set i_nm1_ua = "$&t"
alterparam b0=0
alterparam b1=1
reset
op
let t = i(vmpa)*1e6
set i_pm2_ua = "$&t"
let t = i(vmna)*1e6
set i_nm2_ua = "$&t"
alterparam b1=0
alterparam b2=1
reset
op
let t = i(vmpa)*1e6
set i_pm4_ua = "$&t"
let t = i(vmna)*1e6
set i_nm4_ua = "$&t"
alterparam b2=0
alterparam b3=1
reset
op
let t = i(vmpa)*1e6
set i_pm8_ua = "$&t"
let t = i(vmna)*1e6
set i_nm8_ua = "$&t"
alterparam b0=1
alterparam b1=1
alterparam b2=1
reset
op
let t = i(vmpa)*1e6
set i_pm15_ua = "$&t"
let t = i(vmna)*1e6
set i_nm15_ua = "$&t"
* full scale, hysteresis on, Q = 0: supply current and margins, threshold on OUTP
alterparam hen=1
alterparam qv=0
reset
op
let t = -(i(vdda)+i(vddba))*1e6
set idd_ua = "$&t"
let t = -i(vddba)*1e6
set idd_bias_ua = "$&t"
let t = -i(vdda)*1e6
set idd_dac_ua = "$&t"
let t = -i(vt)*1e6
set ivbn_ua = "$&t"
let mrg = vector(18)
let mrg[0] = abs(@m.xdb.xmu0_0.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu0_0.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[1] = abs(@m.xdb.xmu1_0.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu1_0.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[2] = abs(@m.xdb.xmu1_1.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu1_1.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[3] = abs(@m.xdb.xmu2_0.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu2_0.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[4] = abs(@m.xdb.xmu2_1.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu2_1.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[5] = abs(@m.xdb.xmu2_2.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu2_2.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[6] = abs(@m.xdb.xmu2_3.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu2_3.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[7] = abs(@m.xdb.xmu3_0.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_0.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[8] = abs(@m.xdb.xmu3_1.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_1.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[9] = abs(@m.xdb.xmu3_2.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_2.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[10] = abs(@m.xdb.xmu3_3.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_3.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[11] = abs(@m.xdb.xmu3_4.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_4.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[12] = abs(@m.xdb.xmu3_5.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_5.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[13] = abs(@m.xdb.xmu3_6.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_6.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[14] = abs(@m.xdb.xmu3_7.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_7.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[15] = abs(@m.xdb.xmh.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmh.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[16] = abs(@m.xdb.xmctp.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmctp.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[17] = abs(@m.xdb.xmhn.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmhn.msky130_fd_pr__pfet_01v8[vdsat]
let t = vecmin(mrg[0,14])
set m_unit_a = "$&t"
let t = mrg[15]
set m_hsrc_a = "$&t"
let t = mrg[16]
set m_casc_a = "$&t"
let t = mrg[17]
set m_steer_a = "$&t"
* threshold on OUTN, hysteresis on OUTP
alterparam neg=0
alterparam qv=1
reset
op
let mrg = vector(18)
let mrg[0] = abs(@m.xdb.xmu0_0.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu0_0.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[1] = abs(@m.xdb.xmu1_0.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu1_0.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[2] = abs(@m.xdb.xmu1_1.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu1_1.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[3] = abs(@m.xdb.xmu2_0.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu2_0.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[4] = abs(@m.xdb.xmu2_1.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu2_1.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[5] = abs(@m.xdb.xmu2_2.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu2_2.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[6] = abs(@m.xdb.xmu2_3.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu2_3.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[7] = abs(@m.xdb.xmu3_0.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_0.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[8] = abs(@m.xdb.xmu3_1.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_1.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[9] = abs(@m.xdb.xmu3_2.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_2.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[10] = abs(@m.xdb.xmu3_3.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_3.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[11] = abs(@m.xdb.xmu3_4.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_4.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[12] = abs(@m.xdb.xmu3_5.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_5.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[13] = abs(@m.xdb.xmu3_6.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_6.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[14] = abs(@m.xdb.xmu3_7.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmu3_7.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[15] = abs(@m.xdb.xmh.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmh.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[16] = abs(@m.xdb.xmctn.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmctn.msky130_fd_pr__pfet_01v8[vdsat]
let mrg[17] = abs(@m.xdb.xmhp.msky130_fd_pr__pfet_01v8[vds]) - @m.xdb.xmhp.msky130_fd_pr__pfet_01v8[vdsat]
let m_unit_mv = 1000*min($m_unit_a, vecmin(mrg[0,14]))
let m_hsrc_mv = 1000*min($m_hsrc_a, mrg[15])
let m_casc_mv = 1000*min($m_casc_a, mrg[16])
let m_steer_mv = 1000*min($m_steer_a, mrg[17])
let vds_margin_mv = min(min(m_unit_mv, m_hsrc_mv), min(m_casc_mv, m_steer_mv))
let vsd_unit_mv = 1000*abs(@m.xdb.xmu3_0.msky130_fd_pr__pfet_01v8[vds])
let vdsat_unit_mv = 1000*@m.xdb.xmu3_0.msky130_fd_pr__pfet_01v8[vdsat]
let vsd_casc_mv = 1000*abs(@m.xdb.xmctn.msky130_fd_pr__pfet_01v8[vds])
let vdsat_casc_mv = 1000*@m.xdb.xmctn.msky130_fd_pr__pfet_01v8[vdsat]
set m_unit_mv = "$&m_unit_mv"
set m_hsrc_mv = "$&m_hsrc_mv"
set m_casc_mv = "$&m_casc_mv"
set m_steer_mv = "$&m_steer_mv"
set vds_margin_mv = "$&vds_margin_mv"
set vsd_unit_mv = "$&vsd_unit_mv"
set vdsat_unit_mv = "$&vdsat_unit_mv"
set vsd_casc_mv = "$&vsd_casc_mv"
set vdsat_casc_mv = "$&vdsat_casc_mv"
* hysteresis each way at code 0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
reset
op
let t = i(vmpa)*1e6
set ih_q1_p_ua = "$&t"
let t = i(vmna)*1e6
set ih_q1_n_ua = "$&t"
alterparam qv=0
reset
op
let t = i(vmpa)*1e6
set ih_q0_p_ua = "$&t"
let t = i(vmna)*1e6
set ih_q0_n_ua = "$&t"
* hysteresis off, Q = 0
alterparam hen=0
reset
op
let t = i(vmpa)*1e6
set ih_off_p_ua = "$&t"
let t = i(vmna)*1e6
set ih_off_n_ua = "$&t"
* figures
let lsb_ua = ($i_n15_ua - $i_n0_ua)/15
let lsb_neg_ua = ($i_pm15_ua - $i_pm0_ua)/15
let ih_ua = ($ih_q1_p_ua + $ih_q0_n_ua)/2
* inl at the major codes against the end-point line
let e1 = abs($i_n1_ua - $i_n0_ua - lsb_ua)/lsb_ua
let e2 = abs($i_n2_ua - $i_n0_ua - 2*lsb_ua)/lsb_ua
let e4 = abs($i_n4_ua - $i_n0_ua - 4*lsb_ua)/lsb_ua
let e8 = abs($i_n8_ua - $i_n0_ua - 8*lsb_ua)/lsb_ua
let inl_lsb = max(max(e1, e2), max(e4, e8))
echo "i_p0_ua = $i_p0_ua"
echo "i_n0_ua = $i_n0_ua"
echo "i_p1_ua = $i_p1_ua"
echo "i_n1_ua = $i_n1_ua"
echo "i_p2_ua = $i_p2_ua"
echo "i_n2_ua = $i_n2_ua"
echo "i_p4_ua = $i_p4_ua"
echo "i_n4_ua = $i_n4_ua"
echo "i_p8_ua = $i_p8_ua"
echo "i_n8_ua = $i_n8_ua"
echo "i_p15_ua = $i_p15_ua"
echo "i_n15_ua = $i_n15_ua"
echo "i_pm0_ua = $i_pm0_ua"
echo "i_nm0_ua = $i_nm0_ua"
echo "i_pm1_ua = $i_pm1_ua"
echo "i_nm1_ua = $i_nm1_ua"
echo "i_pm2_ua = $i_pm2_ua"
echo "i_nm2_ua = $i_nm2_ua"
echo "i_pm4_ua = $i_pm4_ua"
echo "i_nm4_ua = $i_nm4_ua"
echo "i_pm8_ua = $i_pm8_ua"
echo "i_nm8_ua = $i_nm8_ua"
echo "i_pm15_ua = $i_pm15_ua"
echo "i_nm15_ua = $i_nm15_ua"
echo "ih_q1_p_ua = $ih_q1_p_ua"
echo "ih_q1_n_ua = $ih_q1_n_ua"
echo "ih_q0_p_ua = $ih_q0_p_ua"
echo "ih_q0_n_ua = $ih_q0_n_ua"
echo "ih_off_p_ua = $ih_off_p_ua"
echo "ih_off_n_ua = $ih_off_n_ua"
echo "ih_ua = $&ih_ua"
echo "lsb_ua = $&lsb_ua"
echo "lsb_neg_ua = $&lsb_neg_ua"
echo "inl_lsb = $&inl_lsb"
echo "m_unit_mv = $m_unit_mv"
echo "m_hsrc_mv = $m_hsrc_mv"
echo "m_casc_mv = $m_casc_mv"
echo "m_steer_mv = $m_steer_mv"
echo "vds_margin_mv = $vds_margin_mv"
echo "vsd_unit_mv = $vsd_unit_mv"
echo "vdsat_unit_mv = $vdsat_unit_mv"
echo "vsd_casc_mv = $vsd_casc_mv"
echo "vdsat_casc_mv = $vdsat_casc_mv"
echo "idd_ua = $idd_ua"
echo "idd_bias_ua = $idd_bias_ua"
echo "idd_dac_ua = $idd_dac_ua"
echo "ivbn_ua = $ivbn_ua"
.endc
.end
