// Sequencer with a syntax error

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic ps_p,
    output logic pwm_en
);
    assign pwm_en = rst_n &
endmodule
