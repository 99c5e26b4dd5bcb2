* Nets of the event runs

.save v(v2) v(ac_p) v(ac_n) v(lx) v(vout) v(load) v(vrect) v(vdd) v(vss) v(pwm_en) v(ps_p) v(ps_n)
+ v(vd) v(threshold) v(xdut.gn) v(xdut.gp) v(xdut.vhi) v(xdut.vout_int) v(xdut.xswitches.well)
+ l.xinductor.lboost#branch i(vsense_i2)
+ @q.xdut.xswitches.xqlx.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic]
+ @q.xdut.xbridge.xqp.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic]
+ @q.xdut.xbridge.xqn.qsky130_fd_pr__pnp_05v5_W3p40L3p40[ic]
+ @m.xdut.xclamp.xsp.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xclamp.xsn.msky130_fd_pr__nfet_g5v0d10v5[id]
