// Rectifier real-number model

`timescale 1ns / 1ps

// The defaults are the block benches' figures at tt, as the model bench reads them.
module rectifier_model #(
    parameter real LINK_HZ = 500e3,
    parameter real LAG_NS = 16.6,
    parameter real L_H = 4.7e-6,
    parameter real CL_F = 1e-6,
    parameter real R_BRIDGE_OHM = 0.994,
    parameter real R_BRIDGE_LOSS_OHM = 0.427,
    parameter real R_MN_OHM = 0.374,
    parameter real R_MP_OHM = 0.341,
    parameter real SWITCH_VGS_V = 1.62,
    parameter real VTH_MN_V = 0.744,
    parameter real VTH_MP_V = 0.944,
    parameter real VDD_V = 1.8,
    parameter real R_DCR_OHM = 0.1,
    parameter real R_BOND_OHM = 0.03,
    parameter real OVERSHOOT_V_NS = 8.89,
    parameter real DELAY_NS = 19.0,
    parameter real RAMP_V_PER_US = 0.801,
    parameter real VREF_V = 0.8,
    parameter real RESET_FRACTION = 0.7
) (
    input  logic pwm_en,
    input  logic link_on,
    input  real  duty,
    input  real  vpeak,
    input  real  rl,
    output logic ps_p,
    output logic ps_n,
    output real  v2,
    output real  vout,
    output real  m,
    output real  pf,
    output real  pce
);

    localparam real PI = 3.141592653589793;
    localparam real STEP_NS = 10.0;
    localparam integer POINTS = 400;

    // Parameters in use
    real link_hz, lag_ns, l_h, cl_f;
    real r_bridge_ohm, r_bridge_loss_ohm, r_mn_ohm, r_mp_ohm, r_dcr_ohm, r_bond_ohm;
    real switch_vgs_v, vth_mn_v, vth_mp_v, vdd_v;
    real overshoot_v_ns, delay_ns, ramp_v_per_us, vref_v, reset_fraction;

    // Operating point of the present inputs
    real duty_used;
    real ratio;
    real path_ohm;
    real charge_split;
    real mn_ohm;
    real mp_ohm;
    real crossing_a;
    real dead_v;
    real vd_v;
    real duty_min;
    real duty_max;
    real pf_steady;
    real pce_steady;

    real half_ns;
    real phase_ns;
    real tau_ns;

    // Load the defaults, then any plusarg of the same name in lower case
    initial begin
        link_hz = LINK_HZ;
        lag_ns = LAG_NS;
        l_h = L_H;
        cl_f = CL_F;
        r_bridge_ohm = R_BRIDGE_OHM;
        r_bridge_loss_ohm = R_BRIDGE_LOSS_OHM;
        r_mn_ohm = R_MN_OHM;
        r_mp_ohm = R_MP_OHM;
        switch_vgs_v = SWITCH_VGS_V;
        vth_mn_v = VTH_MN_V;
        vth_mp_v = VTH_MP_V;
        vdd_v = VDD_V;
        r_dcr_ohm = R_DCR_OHM;
        r_bond_ohm = R_BOND_OHM;
        overshoot_v_ns = OVERSHOOT_V_NS;
        delay_ns = DELAY_NS;
        ramp_v_per_us = RAMP_V_PER_US;
        vref_v = VREF_V;
        reset_fraction = RESET_FRACTION;
        void'($value$plusargs("link_hz=%f", link_hz));
        void'($value$plusargs("lag_ns=%f", lag_ns));
        void'($value$plusargs("l_h=%f", l_h));
        void'($value$plusargs("cl_f=%f", cl_f));
        void'($value$plusargs("r_bridge_ohm=%f", r_bridge_ohm));
        void'($value$plusargs("r_bridge_loss_ohm=%f", r_bridge_loss_ohm));
        void'($value$plusargs("r_mn_ohm=%f", r_mn_ohm));
        void'($value$plusargs("r_mp_ohm=%f", r_mp_ohm));
        void'($value$plusargs("switch_vgs_v=%f", switch_vgs_v));
        void'($value$plusargs("vth_mn_v=%f", vth_mn_v));
        void'($value$plusargs("vth_mp_v=%f", vth_mp_v));
        void'($value$plusargs("vdd_v=%f", vdd_v));
        void'($value$plusargs("r_dcr_ohm=%f", r_dcr_ohm));
        void'($value$plusargs("r_bond_ohm=%f", r_bond_ohm));
        void'($value$plusargs("overshoot_v_ns=%f", overshoot_v_ns));
        void'($value$plusargs("delay_ns=%f", delay_ns));
        void'($value$plusargs("ramp_v_per_us=%f", ramp_v_per_us));
        void'($value$plusargs("vref_v=%f", vref_v));
        void'($value$plusargs("reset_fraction=%f", reset_fraction));

        half_ns = 0.5e9 / link_hz;
        phase_ns = 0.0;
        ps_p = 1'b0;
        ps_n = 1'b0;
        v2 = 0.0;
        vout = 0.0;
        m = 0.0;
        pf = 0.0;
        pce = 0.0;
        settle_operating_point();
    end

    // Lossless inductor current over a half period
    // MN is on from the crossing to theta_d, then MP connects the lossless vout. The current
    // never reverses, because the reverse-current comparator opens MP at zero.
    function automatic real inductor_current(input real theta, input real theta_d,
                                             input real start_a, input real rise_a,
                                             input real fall_a);
        real current;
        current = start_a + rise_a * (1.0 - $cos(theta));
        if (theta > theta_d) current = current - fall_a * (theta - theta_d);
        return (current > 0.0) ? current : 0.0;
    endfunction

    // Channel resistance at a gate drive, from its value at the bench's drive
    function automatic real on_resistance(input real bench_ohm, input real threshold,
                                          input real drive);
        real overdrive;
        overdrive = drive - threshold;
        if (overdrive < 0.1) overdrive = 0.1;
        return bench_ohm * (switch_vgs_v - threshold) / overdrive;
    endfunction

    // Solve the operating point for the present inputs
    // M(D) needs the share of the inductor charge that MP passes, and that share needs M, so a
    // few passes from the lossless ratio settle both.
    task automatic settle_operating_point();
        real d, vpk, load, omega_l, theta_d, rise_a, fall_a, start_a;
        real theta, current, q_mn, q_mp, sq_mn, sq_mp, vi, series_ohm, total_ohm;
        real p_out, p_loss, i_turn_off;
        integer pass, k;

        // Wait for the parameters
        // An input that changes at time zero can start this before the initial block has run.
        if (!(link_hz > 0.0)) return;
        half_ns = 0.5e9 / link_hz;

        duty_min = delay_ns / half_ns;
        duty_max = (reset_fraction * vref_v / ramp_v_per_us * 1e3 + delay_ns) / half_ns;
        d = pwm_en ? duty : 0.0;
        if (pwm_en && d < duty_min) d = duty_min;
        if (pwm_en && d > duty_max) d = duty_max;
        duty_used = d;
        vd_v = pwm_en ? ramp_v_per_us * (d * half_ns - delay_ns) * 1e-3 : 0.0;

        // Take VPEAK as given
        // The link is a Thevenin source, so VPEAK follows the load. The model takes the
        // measured VPEAK of the compared run instead of deriving it from the transmitter.
        vpk = vpeak;
        load = rl;
        if (!link_on || !(vpk > 0.0) || !(load > 0.0)) begin
            ratio = 0.0;
            pf_steady = 0.0;
            pce_steady = 0.0;
            return;
        end

        // Lossless start
        omega_l = 2.0 * PI * link_hz * l_h;
        theta_d = PI * d;
        rise_a = vpk / omega_l;
        ratio = (2.0 / PI) / (1.0 - d);
        fall_a = ratio * vpk / omega_l;
        dead_v = pwm_en ? overshoot_v_ns * 1e-9 * 2.0 * link_hz : 0.0;

        for (pass = 0; pass < 8; pass++) begin
            // Crossing current that balances the load's charge
            start_a = (PI * ratio * vpk / load - rise_a * ((PI - theta_d) + $sin(theta_d))
                       + fall_a * (PI - theta_d) * (PI - theta_d) / 2.0) / (PI - theta_d);
            crossing_a = start_a;

            // Integrate the waveform
            q_mn = 0.0;
            q_mp = 0.0;
            sq_mn = 0.0;
            sq_mp = 0.0;
            vi = 0.0;
            for (k = 0; k < POINTS; k++) begin
                theta = (k + 0.5) * PI / POINTS;
                current = inductor_current(theta, theta_d, start_a, rise_a, fall_a);
                vi = vi + $sin(theta) * current;
                if (theta < theta_d) begin
                    q_mn = q_mn + current;
                    sq_mn = sq_mn + current * current;
                end else begin
                    q_mp = q_mp + current;
                    sq_mp = sq_mp + current * current;
                end
            end

            // Scale each switch to its gate drive
            // MN's driver runs from vdrv (= vdd) and MP's from max(vout, vdd), while the
            // switches bench gives both at one gate-source voltage.
            mn_ohm = on_resistance(r_mn_ohm, vth_mn_v, vdd_v);
            mp_ohm = on_resistance(r_mp_ohm, vth_mp_v, (ratio * vpk > vdd_v) ? ratio * vpk : vdd_v);

            // Refer the path resistance to the load current
            charge_split = q_mp / (q_mn + q_mp);
            series_ohm = r_bridge_ohm + r_dcr_ohm + 2.0 * r_bond_ohm;
            total_ohm = series_ohm + (1.0 - charge_split) * mn_ohm
                        + charge_split * (mp_ohm + 2.0 * r_bond_ohm);
            path_ohm = total_ohm * (1.0 - d) / charge_split;

            // M(D) less the lx overshoot from MN off to MP on
            ratio = (2.0 / PI - dead_v / vpk) * (1.0 - d)
                    / ((1.0 - d) * (1.0 - d) + path_ohm / load);
        end

        // Power factor of the waveform against a sinusoidal V2
        pf_steady = (vi / POINTS) / ($sqrt(0.5) * $sqrt((sq_mn + sq_mp) / POINTS));

        // Efficiency from the conduction, overshoot and bridge losses
        i_turn_off = inductor_current(theta_d, theta_d, start_a, rise_a, fall_a);
        p_out = ratio * ratio * vpk * vpk / load;
        p_loss = (sq_mn + sq_mp) / POINTS * (r_bridge_loss_ohm + r_dcr_ohm + 2.0 * r_bond_ohm)
                 + sq_mn / POINTS * mn_ohm + sq_mp / POINTS * (mp_ohm + 2.0 * r_bond_ohm)
                 + (pwm_en ? overshoot_v_ns * 1e-9 * i_turn_off * 2.0 * link_hz : 0.0);
        pce_steady = p_out / (p_out + p_loss);
    endtask

    always @(pwm_en, link_on, duty, vpeak, rl) settle_operating_point();

    // Advance the link phase, V2 and the synchronizer edges
    // Each edge comes lag_ns after its crossing, and edges stop once the link is off.
    always #(STEP_NS) begin
        if (link_on) begin
            phase_ns = phase_ns + STEP_NS;
            if (phase_ns >= 2.0 * half_ns) phase_ns = phase_ns - 2.0 * half_ns;
            v2 = vpeak * $sin(PI * phase_ns / half_ns);
            ps_p = (phase_ns >= lag_ns) && (phase_ns < half_ns + lag_ns);
            ps_n = !ps_p;
        end else begin
            v2 = 0.0;
            ps_p = 1'b0;
            ps_n = 1'b0;
        end
    end

    // Settle vout on M(D) VPEAK with the load's time constant
    always #(STEP_NS) begin
        tau_ns = (rl > 0.0) ? rl * cl_f * 1e9 : 1.0;
        vout = vout + (ratio * vpeak - vout) * STEP_NS / tau_ns;
        m = (vpeak > 0.0) ? vout / vpeak : 0.0;
        pf = link_on ? pf_steady : 0.0;
        pce = link_on ? pce_steady : 0.0;
    end

endmodule
