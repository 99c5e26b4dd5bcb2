* Terminal nets of every MOSFET, written by scripts/stress.py saves
.save v(ac_n) v(ac_p) v(ibias) v(lx) v(pgnd) v(ps_n)
.save v(ps_p) v(pwm_en) v(vd) v(vdd) v(vdrv) v(vout)
.save v(vrect) v(vref) v(vss) v(xdut.enable) v(xdut.gn) v(xdut.gp)
.save v(xdut.pwm) v(xdut.ramp) v(xdut.vbp) v(xdut.vcomp) v(xdut.vhi) v(xdut.vout_int)
.save v(xdut.xbridge.cn) v(xdut.xbridge.cp) v(xdut.xbridge.fw_bias) v(xdut.xbridge.fw_gate) v(xdut.xbridge.fw_hold) v(xdut.xbridge.fw_n1)
.save v(xdut.xbridge.fw_n2) v(xdut.xbridge.fw_n3) v(xdut.xbridge.fw_n4) v(xdut.xbridge.fw_ref) v(xdut.xbridge.fw_sense) v(xdut.xbridge.gnn)
.save v(xdut.xbridge.gnp) v(xdut.xbridge.gpn) v(xdut.xbridge.gpp) v(xdut.xbridge.pb) v(xdut.xbridge.rn) v(xdut.xbridge.ron)
.save v(xdut.xbridge.rop) v(xdut.xbridge.rp) v(xdut.xbridge.vcn) v(xdut.xbridge.vs) v(xdut.xbridge.vx) v(xdut.xbridge.yn)
.save v(xdut.xbridge.yp) v(xdut.xbridge.zcn) v(xdut.xbridge.zcp) v(xdut.xbridge.zn) v(xdut.xbridge.zp) v(xdut.xclamp.drive_n)
.save v(xdut.xclamp.drive_p) v(xdut.xclamp.gate_n) v(xdut.xclamp.gate_p) v(xdut.xclamp.pair_n) v(xdut.xclamp.pair_p) v(xdut.xclamp.tail_n)
.save v(xdut.xclamp.tail_p) v(xdut.xclamp.tap_n) v(xdut.xclamp.tap_p) v(xdut.xcore.xcomp_d1) v(xdut.xcore.xcomp_d2) v(xdut.xcore.xcomp_o2)
.save v(xdut.xcore.xcomp_pref) v(xdut.xcore.xcomp_tail) v(xdut.xcore.xsync_n_ob) v(xdut.xcore.xsync_n_oc) v(xdut.xcore.xsync_n_pref) v(xdut.xcore.xsync_n_vc)
.save v(xdut.xcore.xsync_n_vd1) v(xdut.xcore.xsync_n_vh) v(xdut.xcore.xsync_n_vin) v(xdut.xcore.xsync_n_vsw) v(xdut.xcore.xsync_n_vx) v(xdut.xcore.xsync_p_ob)
.save v(xdut.xcore.xsync_p_oc) v(xdut.xcore.xsync_p_pref) v(xdut.xcore.xsync_p_vc) v(xdut.xcore.xsync_p_vd1) v(xdut.xcore.xsync_p_vh) v(xdut.xcore.xsync_p_vin)
.save v(xdut.xcore.xsync_p_vsw) v(xdut.xcore.xsync_p_vx) v(xdut.xdrive.allow) v(xdut.xdrive.mn_off) v(xdut.xdrive.mp_off) v(xdut.xdrive.n_on_b)
.save v(xdut.xdrive.p_off) v(xdut.xdrive.p_off_b) v(xdut.xdrive.p_off_hi) v(xdut.xdrive.p_on_hi) v(xdut.xdrive.use_vdd_b) v(xdut.xdrive.use_vout_b)
.save v(xdut.xdrive.xdeadtime.gn_mid) v(xdut.xdrive.xdeadtime.gp_allow) v(xdut.xdrive.xdeadtime.gp_mid) v(xdut.xdrive.xdeadtime.mn_ok) v(xdut.xdrive.xdeadtime.mn_tail) v(xdut.xdrive.xdeadtime.mn_wait)
.save v(xdut.xdrive.xdeadtime.mp_ok) v(xdut.xdrive.xdeadtime.mp_tail) v(xdut.xdrive.xdeadtime.mp_wait) v(xdut.xdrive.xdeadtime.pwm_b) v(xdut.xdrive.xdeadtime.pwm_d) v(xdut.xdrive.xdriver.ds_mid)
.save v(xdut.xdrive.xdriver.gp_low) v(xdut.xdrive.xdriver.n1) v(xdut.xdrive.xdriver.n2) v(xdut.xdrive.xdriver.p1) v(xdut.xdrive.xdriver.p2) v(xdut.xdrive.xdriver.p3)
.save v(xdut.xdrive.xdriver.pull_drv) v(xdut.xdrive.xdriver.pull_drv_mid) v(xdut.xdrive.xdriver.pull_out) v(xdut.xdrive.xdriver.pull_out_mid) v(xdut.xdrive.xdriver.sense) v(xdut.xdrive.xreverse.allow_low)
.save v(xdut.xdrive.xreverse.allow_top) v(xdut.xdrive.xreverse.armed) v(xdut.xdrive.xreverse.armed_b) v(xdut.xdrive.xreverse.armed_b_low) v(xdut.xdrive.xreverse.armed_b_top) v(xdut.xdrive.xreverse.armed_mid)
.save v(xdut.xdrive.xreverse.block) v(xdut.xdrive.xreverse.block_mid) v(xdut.xdrive.xreverse.block_top) v(xdut.xdrive.xreverse.decide) v(xdut.xdrive.xreverse.decide_b) v(xdut.xdrive.xreverse.dwell)
.save v(xdut.xdrive.xreverse.dwell_b) v(xdut.xdrive.xreverse.dwelt) v(xdut.xdrive.xreverse.forward) v(xdut.xdrive.xreverse.forward_b) v(xdut.xdrive.xreverse.gate) v(xdut.xdrive.xreverse.idle)
.save v(xdut.xdrive.xreverse.idle_b) v(xdut.xdrive.xreverse.idle_bias) v(xdut.xdrive.xreverse.idle_ok) v(xdut.xdrive.xreverse.level) v(xdut.xdrive.xreverse.rearm) v(xdut.xdrive.xreverse.rearm_b)
.save v(xdut.xdrive.xreverse.rearm_mid) v(xdut.xdrive.xreverse.reference_tail) v(xdut.xdrive.xreverse.replica) v(xdut.xdrive.xreverse.replica_off) v(xdut.xdrive.xreverse.replica_on) v(xdut.xdrive.xreverse.reverse)
.save v(xdut.xdrive.xreverse.reverse_b) v(xdut.xdrive.xreverse.sense) v(xdut.xdrive.xreverse.stop) v(xdut.xdrive.xreverse.stop_mid) v(xdut.xdrive.xselect.cascode) v(xdut.xdrive.xselect.compare)
.save v(xdut.xdrive.xselect.compare_hold) v(xdut.xdrive.xselect.gate) v(xdut.xovp.diode) v(xdut.xovp.enable_b) v(xdut.xovp.gate_mid) v(xdut.xovp.half)
.save v(xdut.xovp.hyst) v(xdut.xovp.ovp) v(xdut.xovp.ovp_b) v(xdut.xovp.sense) v(xdut.xovp.tail) v(xdut.xovp.tap)
.save v(xdut.xramp.b_late) v(xdut.xramp.b_open) v(xdut.xramp.b_tail) v(xdut.xramp.b_wait) v(xdut.xramp.blank_mid) v(xdut.xramp.discharge)
.save v(xdut.xramp.discharge_b) v(xdut.xramp.e1) v(xdut.xramp.e1_b) v(xdut.xramp.e1_diode) v(xdut.xramp.e1_out) v(xdut.xramp.e1_tail)
.save v(xdut.xramp.enable_b) v(xdut.xramp.limit) v(xdut.xramp.n_arm) v(xdut.xramp.n_late) v(xdut.xramp.n_mid) v(xdut.xramp.n_open)
.save v(xdut.xramp.n_shot_b) v(xdut.xramp.n_tail) v(xdut.xramp.n_wait) v(xdut.xramp.p_arm) v(xdut.xramp.p_late) v(xdut.xramp.p_mid)
.save v(xdut.xramp.p_open) v(xdut.xramp.p_shot_b) v(xdut.xramp.p_tail) v(xdut.xramp.p_wait) v(xdut.xramp.pwm_b) v(xdut.xramp.q)
.save v(xdut.xramp.q_b) v(xdut.xramp.q_mid) v(xdut.xramp.qb_mid) v(xdut.xramp.ready) v(xdut.xramp.ready_mid) v(xdut.xramp.request)
.save v(xdut.xramp.request_b) v(xdut.xramp.request_mid) v(xdut.xramp.reset_b) v(xdut.xramp.reset_mid) v(xdut.xramp.set_b) v(xdut.xramp.set_low)
.save v(xdut.xramp.set_mid) v(xdut.xramp.shot) v(xdut.xramp.shot_mid) v(xdut.xramp.src1) v(xdut.xramp.src2) v(xdut.xramp.src3)
.save v(xdut.xramp.src4) v(xdut.xramp.src5) v(xdut.xswitches.well)
