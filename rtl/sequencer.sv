// Start-up sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic ps_p,
    output logic pwm_en
);

    localparam int PASSIVE_EDGES = 32;
    localparam int LOST_CLOCKS = 80;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] ps_sync;
    logic       ps_edge;
    logic [5:0] edges;
    logic [6:0] idle;
    logic       link_lost;

    // Assert reset at once, release it on the clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // Synchronize ps_p and find its rising edges
    // The stages reset high, so a ps_p that is already high at reset release is not taken for
    // an edge and the first counted period starts at a real rising edge.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) ps_sync <= 3'b111;
        else          ps_sync <= {ps_sync[1:0], ps_p};
    end
    assign ps_edge = ps_sync[1] & ~ps_sync[2];

    // Count clocks since the last edge
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)                 idle <= '0;
        else if (ps_edge)             idle <= '0;
        else if (idle != LOST_CLOCKS) idle <= idle + 1'b1;
    end
    assign link_lost = !ps_edge && (idle == LOST_CLOCKS - 1);

    // Count passive periods, then enable the PWM
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            edges  <= '0;
            pwm_en <= 1'b0;
        end else if (link_lost) begin
            edges  <= '0;
            pwm_en <= 1'b0;
        end else if (ps_edge && !pwm_en) begin
            edges <= edges + 1'b1;
            if (edges == PASSIVE_EDGES - 1) pwm_en <= 1'b1;
        end
    end

endmodule
