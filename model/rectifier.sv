// Rectifier real-number model

`timescale 1ns / 1ps

module rectifier_model #(
    parameter real LINK_HZ = 500e3,
    parameter real LAG_NS = 10.0,
    parameter real CL_F = 1e-6,
    parameter real R_PATH_OHM = 1.0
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

    real half_ns;
    real phase_ns;
    real d_active;
    real m_target;
    real tau_ns;

    initial begin
        half_ns = 0.5e9 / LINK_HZ;
        phase_ns = 0.0;
        ps_p = 1'b0;
        ps_n = 1'b0;
        v2 = 0.0;
        vout = 0.0;
        m = 0.0;
        pf = 0.0;
        pce = 0.0;
    end

    // Advance the link phase, V2 and the synchronizer edges
    // Each edge comes LAG_NS after its crossing, and edges stop once the link is off.
    always #(STEP_NS) begin
        if (link_on) begin
            phase_ns = phase_ns + STEP_NS;
            if (phase_ns >= 2.0 * half_ns) phase_ns = phase_ns - 2.0 * half_ns;
            v2 = vpeak * $sin(PI * phase_ns / half_ns);
            ps_p = (phase_ns >= LAG_NS) && (phase_ns < half_ns + LAG_NS);
            ps_n = !ps_p;
        end else begin
            v2 = 0.0;
            ps_p = 1'b0;
            ps_n = 1'b0;
        end
    end

    // Settle vout on M(D) with the load's time constant
    // Passive-diode mode is D = 0, so M is 2/pi less the path's drop.
    always #(STEP_NS) begin
        d_active = pwm_en ? duty : 0.0;
        m_target = (2.0 / PI) * (1.0 - d_active)
                   / ((1.0 - d_active) * (1.0 - d_active) + R_PATH_OHM / rl);
        tau_ns = rl * CL_F * 1e9;
        vout = vout + ((link_on ? m_target * vpeak : 0.0) - vout) * STEP_NS / tau_ns;
        m = (vpeak > 0.0) ? vout / vpeak : 0.0;
    end

endmodule
