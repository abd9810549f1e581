`timescale 1ns/1ps

module pn_generator #(
    parameter logic [30:0] SEED = 31'h2a5c_3e17
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        advance,
    input  logic        load,
    input  logic [30:0] seed,
    output logic        pn,
    output logic [30:0] state
);

    // an all-zero state would lock the register, so a zero seed loads all ones
    function automatic logic [30:0] usable(input logic [30:0] value);
        usable = (value == 31'd0) ? {31{1'b1}} : value;
    endfunction

    // x^31 + x^28 + 1, Fibonacci form
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= usable(SEED);
        else if (load)
            state <= usable(seed);
        else if (advance)
            state <= {state[29:0], state[30] ^ state[27]};
    end

    assign pn = state[30];

endmodule
