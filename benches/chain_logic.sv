`timescale 1ns/1ps

// d_cosim maps the ports in declaration order, most significant bit first:
// inputs  clk rst_n decision t5 .. t0
// outputs phi1 phi1e phi2 pn sar_sample sar_rst sar_clk up7 .. up0 dn7 .. dn0
module chain_logic #(
    // chosen so that a 16-sample ramp meets every d1 code with both pn signs
    parameter logic [30:0] SEED = 31'h1a4d_5748
) (
    input  wire [8:0]  in,
    output wire [22:0] out
);

    wire              clk = in[8];
    wire              rst_n = in[7];
    wire              decision = in[6];
    wire [5:0]        t = in[5:0];
    wire              phi1, phi1e, phi2, pn, sar_sample, sar_rst, sar_clk;
    wire [7:0]        up, dn;
    wire              conv_valid;
    wire signed [2:0] conv_d1;
    wire              conv_pn;
    wire [8:0]        conv_code;

    sequencer #(.SEED(SEED)) core (
        .clk        (clk),
        .rst_n      (rst_n),
        .reseed     (1'b0),
        .seed       (31'd0),
        .decision   (decision),
        .t          (t),
        .phi1       (phi1),
        .phi1e      (phi1e),
        .phi2       (phi2),
        .pn         (pn),
        .sar_sample (sar_sample),
        .sar_rst    (sar_rst),
        .sar_clk    (sar_clk),
        .up         (up),
        .dn         (dn),
        .conv_valid (conv_valid),
        .conv_d1    (conv_d1),
        .conv_pn    (conv_pn),
        .conv_code  (conv_code)
    );

    assign out = {phi1, phi1e, phi2, pn, sar_sample, sar_rst, sar_clk, up, dn};

    // record of each conversion, in the simulator's working directory
    integer  record;
    integer  index = 0;
    realtime fall_latest = 0.0;
    realtime fall_previous = 0.0;

    initial begin
        record = $fopen("chain_record.txt", "w");
        $fdisplay(record, "index sample_time_ns d1 pn code");
    end

    always @(negedge phi1e) begin
        fall_previous = fall_latest;
        fall_latest = $realtime;
    end

    // the result is written one cycle after conv_valid rises, when the
    // previous phi1e fall is the one of the converted sample
    always @(posedge clk) begin
        if (conv_valid === 1'b1) begin
            $fdisplay(record, "%0d %.3f %0d %0d %0d", index, fall_previous, conv_d1,
                      conv_pn ? 1 : -1, conv_code);
            $fflush(record);
            index = index + 1;
        end
    end

endmodule
