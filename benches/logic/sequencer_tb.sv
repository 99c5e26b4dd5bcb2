// Sequencer testbench around the rectifier model

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real CLOCK_NS = 100.0;
    localparam real PERIOD_NS = 2000.0;
    localparam int PASSIVE_EDGES = 32;
    localparam int LOST_CLOCKS = 80;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic link_on = 1'b1;
    logic ps_p, ps_n, pwm_en;
    real  v2, vout, m, pf, pce;

    int checks = 0;
    int failures = 0;
    int edges_since_release = 0;
    realtime last_ps_edge = 0.0;
    bit pwm_drop_allowed = 1'b1;

    // Clock edges sit 37 ns off the model's 10 ns grid so that ps_p never changes on a clock.
    initial begin
        #37;
        forever #(CLOCK_NS / 2.0) clk = ~clk;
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

    // Record the synchronizer edges
    always @(posedge ps_p) begin
        edges_since_release++;
        last_ps_edge = $realtime;
    end

    // Catch a PWM drop that no step expects
    always @(negedge pwm_en) begin
        if (!pwm_drop_allowed) report("pwm_en stays high while edges arrive", 1'b0);
    end

    task automatic report(input string name, input bit passed);
        checks++;
        if (passed) begin
            $display("%t: pass %s", $realtime, name);
        end else begin
            failures++;
            $display("%t: FAIL %s", $realtime, name);
        end
    endtask

    // Assert reset for a microsecond, then release it with ps_p at the given level
    // The release comes 300 ns after an edge of ps_p, so no edge falls inside the two clocks
    // that the reset synchronizer takes.
    task automatic reset_pulse(input string label, input logic ps_level);
        rst_n = 1'b0;
        #1;
        report({label, ": pwm_en low one ns after rst_n falls"}, pwm_en === 1'b0);
        #999;
        if (ps_level) @(posedge ps_p);
        else          @(negedge ps_p);
        #300;
        edges_since_release = 0;
        rst_n = 1'b1;
    endtask

    // Wait for pwm_en and check the edges counted since the last release
    task automatic expect_enable(input string label);
        bit timed_out;
        int count;
        realtime delay;
        timed_out = 1'b0;
        fork
            wait (pwm_en === 1'b1);
            begin
                #((PASSIVE_EDGES + 4) * PERIOD_NS);
                timed_out = 1'b1;
            end
        join_any
        disable fork;
        count = edges_since_release;
        delay = $realtime - last_ps_edge;
        report($sformatf("%s: pwm_en rises (%0d edges)", label, count), !timed_out);
        report($sformatf("%s: exactly %0d edges before pwm_en", label, PASSIVE_EDGES),
               count == PASSIVE_EDGES);
        report($sformatf("%s: pwm_en 2 to 3 clocks after the last edge (%0.0f ns)", label, delay),
               delay > 2.0 * CLOCK_NS && delay <= 3.0 * CLOCK_NS);
    endtask

    // Let a number of V2 periods pass with pwm_en held high
    task automatic hold_pwm(input string label, input int periods);
        pwm_drop_allowed = 1'b0;
        repeat (periods) @(posedge ps_p);
        pwm_drop_allowed = 1'b1;
        report({label, ": pwm_en high through the PWM stretch"}, pwm_en === 1'b1);
    endtask

    initial begin
        real m_enabled;
        realtime last_edge;
        realtime delay;

        $timeformat(-6, 3, " us", 10);

        // Reset from power-up with ps_p high at release
        $display("sequencer testbench: power-up reset, ps_p high at release");
        #20;
        reset_pulse("power-up", 1'b1);
        pwm_drop_allowed = 1'b0;
        repeat (PASSIVE_EDGES - 1) begin
            @(posedge ps_p);
            if (pwm_en !== 1'b0) report("power-up: pwm_en low through the count", 1'b0);
        end
        pwm_drop_allowed = 1'b1;
        expect_enable("power-up");
        m_enabled = m;
        hold_pwm("power-up", 20);
        report($sformatf("model: m rises under PWM (%0.3f to %0.3f)", m_enabled, m),
               m > m_enabled + 0.05);

        // Reset during PWM, released with ps_p low
        $display("sequencer testbench: reset during PWM");
        #700;
        reset_pulse("reset during PWM", 1'b0);
        expect_enable("reset during PWM");
        hold_pwm("reset during PWM", 4);

        // Reset in the middle of the count
        $display("sequencer testbench: reset in the middle of the count");
        reset_pulse("first count", 1'b1);
        repeat (15) @(posedge ps_p);
        #450;
        report("first count: pwm_en low at edge 15", pwm_en === 1'b0);
        reset_pulse("count restarted", 1'b0);
        expect_enable("count restarted");
        hold_pwm("count restarted", 4);

        // Keep PWM through a short dropout of the link
        $display("sequencer testbench: short dropout of the link");
        @(posedge ps_p);
        #1300;
        pwm_drop_allowed = 1'b0;
        link_on = 1'b0;
        #2000;
        link_on = 1'b1;
        hold_pwm("short dropout", 4);

        // Lose the link for good
        $display("sequencer testbench: link lost");
        @(posedge ps_p);
        #700;
        link_on = 1'b0;
        last_edge = last_ps_edge;
        fork
            wait (pwm_en === 1'b0);
            #((LOST_CLOCKS + 40) * CLOCK_NS);
        join_any
        disable fork;
        delay = $realtime - last_edge;
        report($sformatf("link lost: pwm_en falls 82 to 83 clocks after the last edge (%0.0f ns)",
                         delay),
               pwm_en === 1'b0 && delay > (LOST_CLOCKS + 2) * CLOCK_NS
               && delay <= (LOST_CLOCKS + 3) * CLOCK_NS);
        report("link lost: no edge after the link falls", last_ps_edge == last_edge);
        #(4 * PERIOD_NS);
        report("link lost: pwm_en stays low", pwm_en === 1'b0);

        // Bring the link back and count again
        $display("sequencer testbench: link back");
        edges_since_release = 0;
        link_on = 1'b1;
        expect_enable("link back");
        hold_pwm("link back", 4);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
