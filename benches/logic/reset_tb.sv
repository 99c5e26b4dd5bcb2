// Sequencer reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam real CLOCK_NS = 100.0;

    logic clk = 1'b0;
    logic clock_run = 1'b0;
    logic rst_n = 1'b1;
    logic link_on = 1'b1;
    logic ps_p, ps_n, pwm_en;
    real  v2, vout, m, pf, pce;

    bit sampling = 1'b0;
    int samples = 0;
    int unknowns = 0;

    // Hold the clock until the test starts it
    initial begin
        #37;
        forever begin
            #(CLOCK_NS / 2.0);
            if (clock_run) clk = ~clk;
        end
    end

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .ps_p(ps_p),
        .pwm_en(pwm_en)
    );

    rectifier_model model (
        .pwm_en(pwm_en),
        .link_on(link_on),
        .duty(0.40),
        .vpeak(2.5),
        .rl(50.0),
        .ps_p(ps_p),
        .ps_n(ps_n),
        .v2(v2),
        .vout(vout),
        .m(m),
        .pf(pf),
        .pce(pce)
    );

    // Sample pwm_en every 5 ns once reset has been asserted
    always #5 begin
        if (sampling) begin
            samples++;
            if ($isunknown(pwm_en)) begin
                unknowns++;
                if (unknowns <= 10) $display("%t: pwm_en is %b", $realtime, pwm_en);
            end
        end
    end

    initial begin
        $timeformat(-6, 3, " us", 10);

        // Assert reset with the clock stopped
        $display("reset test: reset asserted with the clock stopped");
        #20;
        rst_n = 1'b0;
        #1;
        sampling = 1'b1;
        #2000;

        // Start the clock and release reset
        $display("reset test: clock started, reset released");
        clock_run = 1'b1;
        #1000;
        rst_n = 1'b1;
        fork
            wait (pwm_en === 1'b1);
            #100000;
        join_any
        disable fork;
        $display("%t: pwm_en is %b", $realtime, pwm_en);
        #10000;

        // Assert reset during PWM with the clock running, then release it
        $display("reset test: reset during PWM");
        rst_n = 1'b0;
        #1500;
        rst_n = 1'b1;
        #20000;

        // Pulse reset for less than a clock period
        $display("reset test: short reset pulse");
        rst_n = 1'b0;
        #30;
        rst_n = 1'b1;
        #20000;

        $display("reset test: %0d samples", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
