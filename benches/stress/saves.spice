* Terminal nets of every MOSFET, written by scripts/stress.py saves
.save v(ac_n) v(ac_p) v(ibias) v(lx) v(pgnd) v(ps_n)
.save v(ps_p) v(pwm_en) v(vd) v(vdd) v(vdrv) v(vout)
.save v(vrect) v(vss) v(xdut.gn) v(xdut.gp) v(xdut.pwm) v(xdut.ramp)
.save v(xdut.vbp) v(xdut.vcomp) v(xdut.vhi) v(xdut.vout_int) v(xdut.xbridge.cn) v(xdut.xbridge.cp)
.save v(xdut.xbridge.gnn) v(xdut.xbridge.gnp) v(xdut.xbridge.gpn) v(xdut.xbridge.gpp) v(xdut.xbridge.pb) v(xdut.xbridge.rn)
.save v(xdut.xbridge.ron) v(xdut.xbridge.rop) v(xdut.xbridge.rp) v(xdut.xbridge.vcn) v(xdut.xbridge.vfw) v(xdut.xbridge.vs)
.save v(xdut.xbridge.vx) v(xdut.xbridge.yn) v(xdut.xbridge.yp) v(xdut.xbridge.zcn) v(xdut.xbridge.zcp) v(xdut.xbridge.zn)
.save v(xdut.xbridge.zp) v(xdut.xcore.xcomp_d1) v(xdut.xcore.xcomp_d2) v(xdut.xcore.xcomp_o2) v(xdut.xcore.xcomp_pref) v(xdut.xcore.xcomp_tail)
.save v(xdut.xcore.xsync_n_ob) v(xdut.xcore.xsync_n_oc) v(xdut.xcore.xsync_n_pref) v(xdut.xcore.xsync_n_vc) v(xdut.xcore.xsync_n_vd1) v(xdut.xcore.xsync_n_vh)
.save v(xdut.xcore.xsync_n_vin) v(xdut.xcore.xsync_n_vsw) v(xdut.xcore.xsync_n_vx) v(xdut.xcore.xsync_p_ob) v(xdut.xcore.xsync_p_oc) v(xdut.xcore.xsync_p_pref)
.save v(xdut.xcore.xsync_p_vc) v(xdut.xcore.xsync_p_vd1) v(xdut.xcore.xsync_p_vh) v(xdut.xcore.xsync_p_vin) v(xdut.xcore.xsync_p_vsw) v(xdut.xcore.xsync_p_vx)
.save v(xdut.xdrive.allow) v(xdut.xdrive.mn_off) v(xdut.xdrive.mp_off) v(xdut.xdrive.n_on_b) v(xdut.xdrive.p_off) v(xdut.xdrive.p_off_b)
.save v(xdut.xdrive.p_off_hi) v(xdut.xdrive.p_on_hi) v(xdut.xdrive.use_vdd_b) v(xdut.xdrive.use_vout_b) v(xdut.xdrive.xdeadtime.gn_mid) v(xdut.xdrive.xdeadtime.gp_allow)
.save v(xdut.xdrive.xdeadtime.gp_mid) v(xdut.xdrive.xdeadtime.mn_ok) v(xdut.xdrive.xdeadtime.mn_tail) v(xdut.xdrive.xdeadtime.mn_wait) v(xdut.xdrive.xdeadtime.mp_ok) v(xdut.xdrive.xdeadtime.mp_tail)
.save v(xdut.xdrive.xdeadtime.mp_wait) v(xdut.xdrive.xdeadtime.pwm_b) v(xdut.xdrive.xdeadtime.pwm_d) v(xdut.xdrive.xdriver.ds_mid) v(xdut.xdrive.xdriver.gp_low) v(xdut.xdrive.xdriver.n1)
.save v(xdut.xdrive.xdriver.n2) v(xdut.xdrive.xdriver.p1) v(xdut.xdrive.xdriver.p2) v(xdut.xdrive.xdriver.p3) v(xdut.xdrive.xdriver.pull_drv) v(xdut.xdrive.xdriver.pull_drv_mid)
.save v(xdut.xdrive.xdriver.pull_out) v(xdut.xdrive.xdriver.pull_out_mid) v(xdut.xdrive.xdriver.sense) v(xdut.xdrive.xreverse.allow_mid) v(xdut.xdrive.xreverse.block) v(xdut.xdrive.xreverse.block_idle)
.save v(xdut.xdrive.xreverse.block_low) v(xdut.xdrive.xreverse.block_mid) v(xdut.xdrive.xreverse.decide) v(xdut.xdrive.xreverse.decide_b) v(xdut.xdrive.xreverse.forward) v(xdut.xdrive.xreverse.forward_b)
.save v(xdut.xdrive.xreverse.gate) v(xdut.xdrive.xreverse.idle) v(xdut.xdrive.xreverse.idle_b) v(xdut.xdrive.xreverse.idle_ok) v(xdut.xdrive.xreverse.level) v(xdut.xdrive.xreverse.reference_tail)
.save v(xdut.xdrive.xreverse.replica) v(xdut.xdrive.xreverse.reverse) v(xdut.xdrive.xreverse.reverse_b) v(xdut.xdrive.xreverse.sense) v(xdut.xdrive.xreverse.set) v(xdut.xdrive.xreverse.set_mid)
.save v(xdut.xdrive.xselect.cascode) v(xdut.xdrive.xselect.compare) v(xdut.xdrive.xselect.compare_hold) v(xdut.xdrive.xselect.gate) v(xdut.xramp.b_late) v(xdut.xramp.b_open)
.save v(xdut.xramp.b_tail) v(xdut.xramp.b_wait) v(xdut.xramp.blank_mid) v(xdut.xramp.discharge) v(xdut.xramp.discharge_b) v(xdut.xramp.e1)
.save v(xdut.xramp.e1_b) v(xdut.xramp.e1_diode) v(xdut.xramp.e1_out) v(xdut.xramp.e1_tail) v(xdut.xramp.enable_b) v(xdut.xramp.limit)
.save v(xdut.xramp.n_arm) v(xdut.xramp.n_late) v(xdut.xramp.n_mid) v(xdut.xramp.n_open) v(xdut.xramp.n_shot_b) v(xdut.xramp.n_tail)
.save v(xdut.xramp.n_wait) v(xdut.xramp.p_arm) v(xdut.xramp.p_late) v(xdut.xramp.p_mid) v(xdut.xramp.p_open) v(xdut.xramp.p_shot_b)
.save v(xdut.xramp.p_tail) v(xdut.xramp.p_wait) v(xdut.xramp.pwm_b) v(xdut.xramp.q) v(xdut.xramp.q_b) v(xdut.xramp.q_mid)
.save v(xdut.xramp.qb_mid) v(xdut.xramp.ready) v(xdut.xramp.ready_mid) v(xdut.xramp.request) v(xdut.xramp.request_b) v(xdut.xramp.request_mid)
.save v(xdut.xramp.reset_b) v(xdut.xramp.reset_mid) v(xdut.xramp.set_b) v(xdut.xramp.set_low) v(xdut.xramp.set_mid) v(xdut.xramp.shot)
.save v(xdut.xramp.shot_mid) v(xdut.xramp.src1) v(xdut.xramp.src2) v(xdut.xramp.src3) v(xdut.xramp.src4) v(xdut.xramp.src5)
.save v(xdut.xswitches.well)
