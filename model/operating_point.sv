// Model operating point

`timescale 1ns / 1ps

module operating_point;

    logic pwm_en;
    logic link_on;
    real duty;
    real vpeak;
    real rl;
    real settle_tau;
    wire ps_p, ps_n;
    real v2, vout, m, pf, pce;

    rectifier_model dut (
        .pwm_en(pwm_en), .link_on(link_on), .duty(duty), .vpeak(vpeak), .rl(rl),
        .ps_p(ps_p), .ps_n(ps_n), .v2(v2), .vout(vout), .m(m), .pf(pf), .pce(pce)
    );

    initial begin
        integer mode;

        // Take the operating inputs
        mode = 1;
        settle_tau = 12.0;
        if (!$value$plusargs("duty=%f", duty) || !$value$plusargs("vpeak=%f", vpeak)
                || !$value$plusargs("rl=%f", rl)) begin
            $display("operating_point: duty, vpeak and rl must all be given");
            $fatal(1);
        end
        void'($value$plusargs("pwm_en=%d", mode));
        void'($value$plusargs("settle_tau=%f", settle_tau));
        pwm_en = (mode != 0);
        link_on = 1'b1;
        $display("operating_point: duty %0.4f, vpeak %0.4f V, rl %0.2f ohm, pwm_en %0d",
                 duty, vpeak, rl, pwm_en);

        // Settle vout over several load time constants
        #(settle_tau * rl * dut.cl_f * 1e9);

        // Report the settled figures
        $display("model_vout_v = %0.6f", vout);
        $display("model_m = %0.6f", m);
        $display("model_m_steady = %0.6f", dut.ratio);
        $display("model_pf = %0.6f", pf);
        $display("model_pce_pct = %0.4f", pce * 100.0);
        $display("model_duty = %0.6f", dut.duty_used);
        $display("model_vd_v = %0.6f", dut.vd_v);
        $display("model_path_ohm = %0.6f", dut.path_ohm);
        $display("model_charge_split = %0.6f", dut.charge_split);
        $display("model_crossing_ma = %0.4f", dut.crossing_a * 1e3);
        $display("model_dead_mv = %0.4f", dut.dead_v * 1e3);
        $finish;
    end

endmodule
