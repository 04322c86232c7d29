osabalna biasdc

* --- Include
.include spice/osabalna.spice
.include benches/fixture.spice

* --- Force
VDD vdd 0 {vdd}
VREFS vref 0 {vdd}
IREF vref iref 50u
VEN en 0 {vdd}
VT0 trim0 0 {trim0_v}
VT1 trim1 0 {trim1_v}
VT2 trim2 0 {trim2_v}
VT3 trim3 0 {trim3_v}
VS s 0 0
RS s a 50 temp=-10.15
CDC a rfin 100p
CPAD rfin 0 0.5p

* --- DUT
Xdut vdd 0 rfin outp outn iref en trim0 trim1 trim2 trim3 osabalna
XLP outp mixer_load
XLN outn mixer_load

* --- Control
.control
let pass = 0
foreach vs 1.62 1.98
  if pass = 0
    set sfx = lo
  else
    set sfx = hi
  end
  alter VDD dc = $vs
  alter VREFS dc = $vs
  op
  * leg currents (the drain current of each leg's own device)
  let i_ref = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
  let i_vbpc = @m.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8[id]
  let i_vgsf = @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
  let i_cgrep = @m.xdut.xbias.xmcgr.msky130_fd_pr__nfet_01v8_lvt[id]
  let i_csrep = @m.xdut.xbias.xmcsr.msky130_fd_pr__nfet_01v8[id]
  let i_vcas = @m.xdut.xbias.xmcv.msky130_fd_pr__nfet_01v8[id]
  let i_vbsf = @m.xdut.xbias.xmsfb.msky130_fd_pr__nfet_01v8[id]
  let i_cs = @m.xdut.xcore.xcs.xmcs.msky130_fd_pr__nfet_01v8[id]
  let i_cg = @m.xdut.xcore.xcg.xmcg.msky130_fd_pr__nfet_01v8_lvt[id]
  let i_bias = i_ref + i_vbpc + i_vgsf + i_cgrep + i_csrep + i_vcas + i_vbsf
  let okop = (abs(i_ref/50u - 1) lt 0.3) and (abs(i_vbpc/25u - 1) lt 0.3) and (abs(i_vgsf/50u - 1) lt 0.3)
  let okop = okop and (abs(i_cgrep/168.75u - 1) lt 0.3) and (abs(i_csrep/200u - 1) lt 0.3)
  let okop = okop and (abs(i_vcas/100u - 1) lt 0.3) and (abs(i_vbsf/100u - 1) lt 0.3)
  let okop = okop and (v(xdut.vbp) gt 0.2) and (v(xdut.vbp) lt $vs - 0.2) and (v(xdut.vbpc) gt 0.2) and (v(xdut.vbpc) lt $vs - 0.2)
  if okop = 0
    echo "ERROR: the operating point at VDD = $vs V is out of range (a leg off its current or a PMOS gate at a rail): no figures"
    quit
  end
  let cs_ratio = i_cs/(40*i_csrep)
  let cg_ratio = i_cg/(5*i_cgrep)
  let i_cs_ma = 1e3*i_cs
  let i_cg_ma = 1e3*i_cg
  let vgcg_v = v(xdut.vgcg)
  let vcs_drain_v = v(xdut.xcore.xcs.dcs)
  let vgsf_drop_v = $vs - v(xdut.vgsf)
  let vbsf_v = v(xdut.vbsf)
  echo "cs_ratio_$sfx = $&cs_ratio"
  echo "cg_ratio_$sfx = $&cg_ratio"
  echo "i_cs_ma_$sfx = $&i_cs_ma"
  echo "i_cg_ma_$sfx = $&i_cg_ma"
  echo "vgcg_v_$sfx = $&vgcg_v"
  echo "vcs_drain_v_$sfx = $&vcs_drain_v"
  echo "vgsf_drop_v_$sfx = $&vgsf_drop_v"
  echo "vbsf_v_$sfx = $&vbsf_v"
  let u = 1e6*i_ref
  echo "i_ref_ua_$sfx = $&u"
  let u = 1e6*i_vbpc
  echo "i_vbpc_ua_$sfx = $&u"
  let u = 1e6*i_vgsf
  echo "i_vgsf_ua_$sfx = $&u"
  let u = 1e6*i_cgrep
  echo "i_cgrep_ua_$sfx = $&u"
  let u = 1e6*i_csrep
  echo "i_csrep_ua_$sfx = $&u"
  let u = 1e6*i_vcas
  echo "i_vcas_ua_$sfx = $&u"
  let u = 1e6*i_vbsf
  echo "i_vbsf_ua_$sfx = $&u"
  let u = 1e6*i_bias
  echo "i_bias_ua_$sfx = $&u"
  * margins, |Vds| - Vdsat, mV: mirror source devices, cascodes, cascode-bias diode, NMOS copies
  let m_mp0 = 1e3*(abs(@m.xdut.xbias.xmp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmp0.msky130_fd_pr__pfet_01v8[vdsat]))
  let m_mp1 = 1e3*(abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat]))
  let m_mp2 = 1e3*(abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat]))
  let m_mp3 = 1e3*(abs(@m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8[vdsat]))
  let m_mp4 = 1e3*(abs(@m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[vdsat]))
  let m_mpc0 = 1e3*(abs(@m.xdut.xbias.xmpc0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpc0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m_mpc1 = 1e3*(abs(@m.xdut.xbias.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m_mpc2 = 1e3*(abs(@m.xdut.xbias.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m_mpc3 = 1e3*(abs(@m.xdut.xbias.xmpc3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m_mpc4 = 1e3*(abs(@m.xdut.xbias.xmpc4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m_mpd = 1e3*(abs(@m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let m_mn1 = 1e3*(abs(@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]))
  let m_mn2 = 1e3*(abs(@m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]))
  let m_mn3 = 1e3*(abs(@m.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmn3.msky130_fd_pr__nfet_01v8[vdsat]))
  * the replicas and the core's CS, cascode and CG
  let m_mccr = 1e3*(abs(@m.xdut.xbias.xmccr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmccr.msky130_fd_pr__nfet_01v8[vdsat]))
  let m_mcsr = 1e3*(abs(@m.xdut.xbias.xmcsr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmcsr.msky130_fd_pr__nfet_01v8[vdsat]))
  let m_mcgr = 1e3*(abs(@m.xdut.xbias.xmcgr.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmcgr.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let m_mcc = 1e3*(abs(@m.xdut.xcore.xcs.xmcc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcs.xmcc.msky130_fd_pr__nfet_01v8[vdsat]))
  let m_mcs = 1e3*(abs(@m.xdut.xcore.xcs.xmcs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcs.xmcs.msky130_fd_pr__nfet_01v8[vdsat]))
  let m_mcg = 1e3*(abs(@m.xdut.xcore.xcg.xmcg.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcg.xmcg.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let m_mcgc = 1e3*(abs(@m.xdut.xcore.xcg.xmcc.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcg.xmcc.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  echo "margin_mp_ref_mv_$sfx = $&m_mp0"
  echo "margin_mp_cg_mv_$sfx = $&m_mp1"
  echo "margin_mp_cs_mv_$sfx = $&m_mp2"
  echo "margin_mp_vcas_mv_$sfx = $&m_mp3"
  echo "margin_mp_vbsf_mv_$sfx = $&m_mp4"
  echo "margin_mpc_ref_mv_$sfx = $&m_mpc0"
  echo "margin_mpc_cg_mv_$sfx = $&m_mpc1"
  echo "margin_mpc_cs_mv_$sfx = $&m_mpc2"
  echo "margin_mpc_vcas_mv_$sfx = $&m_mpc3"
  echo "margin_mpc_vbsf_mv_$sfx = $&m_mpc4"
  echo "margin_mp_vbpc_diode_mv_$sfx = $&m_mpd"
  echo "margin_mn_ref_mv_$sfx = $&m_mn1"
  echo "margin_mn_vgsf_mv_$sfx = $&m_mn2"
  echo "margin_mn_vbpc_mv_$sfx = $&m_mn3"
  echo "margin_cs_cascode_rep_mv_$sfx = $&m_mccr"
  echo "margin_cs_rep_mv_$sfx = $&m_mcsr"
  echo "margin_cg_rep_mv_$sfx = $&m_mcgr"
  echo "margin_cs_cascode_mv_$sfx = $&m_mcc"
  echo "margin_cs_mv_$sfx = $&m_mcs"
  echo "margin_cg_mv_$sfx = $&m_mcg"
  echo "margin_cg_cascode_mv_$sfx = $&m_mcgc"
  let mmin = m_mpc0
  if m_mpc1 lt mmin
    let mmin = m_mpc1
  end
  if m_mpc2 lt mmin
    let mmin = m_mpc2
  end
  if m_mpc3 lt mmin
    let mmin = m_mpc3
  end
  if m_mpc4 lt mmin
    let mmin = m_mpc4
  end
  if m_mccr lt mmin
    let mmin = m_mccr
  end
  if m_mcc lt mmin
    let mmin = m_mcc
  end
  if m_mcgc lt mmin
    let mmin = m_mcgc
  end
  echo "margin_cascode_min_mv_$sfx = $&mmin"
  if pass = 0
    set l_ref = "$&i_ref"
    set l_vbpc = "$&i_vbpc"
    set l_vgsf = "$&i_vgsf"
    set l_cgrep = "$&i_cgrep"
    set l_csrep = "$&i_csrep"
    set l_vcas = "$&i_vcas"
    set l_vbsf = "$&i_vbsf"
    set l_cs = "$&i_cs"
    set l_cg = "$&i_cg"
  else
    let d = 100*(i_ref/$l_ref - 1)
    echo "dep_ref_pct = $&d"
    let d = 100*(i_vbpc/$l_vbpc - 1)
    echo "dep_vbpc_pct = $&d"
    let d = 100*(i_vgsf/$l_vgsf - 1)
    echo "dep_vgsf_pct = $&d"
    let d = 100*(i_cgrep/$l_cgrep - 1)
    echo "dep_cgrep_pct = $&d"
    let d = 100*(i_csrep/$l_csrep - 1)
    echo "dep_csrep_pct = $&d"
    let d = 100*(i_vcas/$l_vcas - 1)
    echo "dep_vcas_pct = $&d"
    let d = 100*(i_vbsf/$l_vbsf - 1)
    echo "dep_vbsf_pct = $&d"
    let d = 100*(i_cs/$l_cs - 1)
    echo "dep_cs_pct = $&d"
    let d = 100*(i_cg/$l_cg - 1)
    echo "dep_cg_pct = $&d"
  end
  let pass = pass + 1
end
.endc
.end
