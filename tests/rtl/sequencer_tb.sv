`timescale 1ns/1ps

module sequencer_tb;

    localparam logic [30:0] SEED = 31'h2a5c_3e17;
    localparam logic [30:0] OTHER_SEED = 31'h0123_4567;
    localparam int FRAME_PS = 100_000;

    logic              clk = 1'b1;
    logic              rst_n;
    logic              reseed = 1'b0;
    logic [30:0]       seed = '0;
    logic              decision = 1'b0;
    logic [5:0]        t = '0;
    logic              phi1, phi1e, phi2, pn, sar_sample, sar_rst, sar_clk;
    logic [7:0]        up, dn;
    logic              conv_valid;
    logic signed [2:0] conv_d1;
    logic              conv_pn;
    logic [8:0]        conv_code;

    sequencer #(.SEED(SEED)) dut (.*);

    always #2.5 clk = ~clk;

    int failures = 0;
    int checks = 0;

    task automatic expect_that(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // lfsr reference from the recurrence x[k] = x[k-31] ^ x[k-28]
    function automatic bit reference_pn(input logic [30:0] start, input int k);
        bit sequence_bits [0:1023];
        logic [30:0] state;
        state = (start == '0) ? '1 : start;
        for (int i = 0; i <= k; i++)
            sequence_bits[i] = (i < 31) ? state[30 - i]
                                        : sequence_bits[i - 31] ^ sequence_bits[i - 28];
        return sequence_bits[k];
    endfunction

    function automatic int ideal_code(input real residue);
        real scaled;
        scaled = 256.0 * residue + 256.0;
        if (scaled < 0.0) return 0;
        if (scaled >= 511.0) return 511;
        return $rtoi(scaled);
    endfunction

    // analog stand-ins: residue, sub-ADC and SAR comparator
    real residue_of_frame = 0.0;
    real sampled_residue = 0.0;
    logic [5:0] thermometer_of_frame = '0;

    function automatic real top_plate_difference();
        real total;
        total = sampled_residue + (int'(up[0]) - int'(dn[0])) / 256.0;
        for (int k = 1; k < 8; k++)
            total += (int'(up[k]) - int'(dn[k])) * (2.0 ** (k - 1)) / 128.0;
        return total;
    endfunction

    // the decision is wrong until 1.2 ns into evaluation and after reset,
    // so a register sampling on the wrong edge reads the wrong bit
    always @(posedge sar_clk) begin
        decision = ~(top_plate_difference() > 0.0);
        #1.2 decision = top_plate_difference() > 0.0;
    end

    always @(negedge sar_clk) begin
        #0.5 decision = ~decision;
    end

    always @(negedge sar_sample)
        sampled_residue = residue_of_frame;

    // frame timing checks
    realtime reference = 0.0;
    bit checking = 1'b0;
    int frame = 0;

    localparam int PHI1 = 0, PHI1E = 1, PHI2 = 2, SAMPLE = 3, RESET = 4,
                   SARCLK = 5, PN = 6, VALID = 7, UP = 8, DN = 16, SIGNALS = 24;

    int edges [SIGNALS];

    function automatic int offset_ps();
        longint elapsed;
        elapsed = longint'(($realtime - reference) * 1000.0);
        return int'(elapsed % FRAME_PS);
    endfunction

    function automatic bit edge_allowed(input int signal, input bit rising, input int at);
        case (signal)
            PHI1:   return rising ? at == 0 : at == 47_500;
            PHI1E:  return rising ? at == 0 : at == 45_000;
            PHI2:   return rising ? at == 50_000 : at == 95_000;
            SAMPLE: return rising ? at == 50_000 : at == 95_000;
            RESET:  return rising ? at == 45_000 : at == 50_000;
            SARCLK: return rising ? (at % 5000 == 0 && at <= 40_000)
                                  : (at % 5000 == 2500 && at <= 42_500);
            PN:     return at == 0;
            VALID:  return rising ? at == 45_000 : at == 50_000;
            default: begin
                int group;
                group = (signal >= DN) ? signal - DN : signal - UP;
                return rising ? at == 2500 + 5000 * (7 - group) : at == 47_500;
            end
        endcase
    endfunction

    task automatic saw_edge(input int signal, input logic value, input string name);
        int at;
        if (!checking) return;
        at = offset_ps();
        edges[signal]++;
        expect_that(value !== 1'bx && edge_allowed(signal, value, at),
                    $sformatf("%s went %b at %0d ps into the frame", name, value, at));
    endtask

    always @(phi1)       saw_edge(PHI1, phi1, "phi1");
    always @(phi1e)      saw_edge(PHI1E, phi1e, "phi1e");
    always @(phi2)       saw_edge(PHI2, phi2, "phi2");
    always @(sar_sample) saw_edge(SAMPLE, sar_sample, "sar_sample");
    always @(sar_rst)    saw_edge(RESET, sar_rst, "sar_rst");
    always @(sar_clk)    saw_edge(SARCLK, sar_clk, "sar_clk");
    always @(pn)         saw_edge(PN, pn, "pn");
    always @(conv_valid) saw_edge(VALID, conv_valid, "conv_valid");

    for (genvar k = 0; k < 8; k++) begin : group_edges
        always @(up[k]) saw_edge(UP + k, up[k], $sformatf("up[%0d]", k));
        always @(dn[k]) saw_edge(DN + k, dn[k], $sformatf("dn[%0d]", k));
    end

    // edge counts, checked in the middle of cycle 19
    always @(negedge clk) begin
        if (checking && offset_ps() == 97_500) begin
            expect_that(edges[PHI1] == 2 && edges[PHI1E] == 2 && edges[PHI2] == 2
                        && edges[SAMPLE] == 2 && edges[RESET] == 2,
                        $sformatf("phase edges in frame %0d: %0d %0d %0d %0d %0d", frame, edges[PHI1],
                                  edges[PHI1E], edges[PHI2], edges[SAMPLE], edges[RESET]));
            expect_that(edges[SARCLK] == 18, $sformatf("%0d sar_clk edges", edges[SARCLK]));
            expect_that(edges[PN] <= 1, "pn moved twice in a frame");
            expect_that(edges[VALID] == ((frame >= 1) ? 2 : 0),
                        $sformatf("%0d conv_valid edges in frame %0d", edges[VALID], frame));
            for (int k = 0; k < 8; k++)
                expect_that(edges[UP + k] + edges[DN + k] == 2 && edges[UP + k] != 1,
                            $sformatf("group %0d switched %0d up and %0d dn edges",
                                      k, edges[UP + k], edges[DN + k]));
            frame++;
            foreach (edges[i]) edges[i] = 0;
        end
    end

    // no unknown output after reset, and one switch direction a group;
    // icarus gets $isunknown of a concatenation wrong, so the xor reduction is used
    always @(clk) begin
        #0.01;
        if (checking || !rst_n)
            expect_that((^{phi1, phi1e, phi2, pn, sar_sample, sar_rst, sar_clk,
                           up, dn, conv_valid, conv_d1, conv_pn, conv_code}) !== 1'bx,
                        "an output is unknown");
        expect_that((up & dn) == '0, "a group switched both ways");
        if (checking && offset_ps() == 45_010)
            expect_that((up | dn) == 8'hff, $sformatf("groups left at vcm: up %b dn %b", up, dn));
    end

    // expected results of each conversion
    int expected_d1 [$];
    int expected_pn [$];
    int expected_code [$];
    int conversions = 0;
    logic [30:0] pn_seed = SEED;
    int pn_index = 1;

    always @(negedge phi1e) begin
        if (checking) begin
            #2.0 t = thermometer_of_frame;
            expected_d1.push_back($countones(thermometer_of_frame) - 3);
            expected_pn.push_back(pn);
            expected_code.push_back(ideal_code(residue_of_frame));
        end
    end

    // sub-ADC output is junk while the stage tracks
    always @(posedge phi1) #1.0 t = ~thermometer_of_frame ^ 6'b010101;

    always @(posedge clk) begin
        if (checking && conv_valid) begin
            if (expected_code.size() == 0) begin
                expect_that(1'b0, "conversion result with nothing sampled");
            end else begin
                int d1, pn_expected, code;
                d1 = expected_d1.pop_front();
                pn_expected = expected_pn.pop_front();
                code = expected_code.pop_front();
                expect_that(conv_d1 == d1, $sformatf("d1 %0d, expected %0d", conv_d1, d1));
                expect_that(conv_pn == pn_expected, $sformatf("pn %0d, expected %0d", conv_pn, pn_expected));
                expect_that(conv_code == code, $sformatf("code %0d, expected %0d", conv_code, code));
                conversions++;
            end
        end
    end

    always @(posedge phi1) begin
        if (checking) begin
            #1.0;
            expect_that(pn == reference_pn(pn_seed, pn_index),
                        $sformatf("pn of step %0d from seed %h", pn_index, pn_seed));
            pn_index++;
        end
    end

    // stimulus
    int special_codes [8] = '{0, 511, 256, 255, 1, 510, 171, 340};
    int frames_run = 0;
    int random_seed = 7;

    task automatic pick_frame_values();
        int ones;
        if (frames_run < 8)
            residue_of_frame = (special_codes[frames_run] - 255.5) / 256.0;
        else if (frames_run < 10)
            residue_of_frame = (frames_run == 8) ? 1.3 : -1.3;
        else
            residue_of_frame = ($urandom_range(0, 2_100_000) - 1_050_000) / 1.0e6;
        ones = $urandom_range(0, 6);
        thermometer_of_frame = 6'((1 << ones) - 1);
        frames_run++;
    endtask

    always @(posedge phi1) if (checking) pick_frame_values();

    task automatic start_after_release(input realtime release_at);
        // frame 0 starts on the third rising edge after the release
        #(release_at - $realtime) rst_n = 1'b1;
        reference = (($rtoi($realtime / 5.0)) + 3) * 5.0;
        frame = 0;
        foreach (edges[i]) edges[i] = 0;
        expected_d1.delete();
        expected_pn.delete();
        expected_code.delete();
        checking = 1'b1;
    endtask

    task automatic check_reset_values();
        expect_that({phi1, phi1e, phi2, sar_sample, sar_rst, sar_clk, up, dn,
                     conv_valid, conv_d1, conv_pn, conv_code} === '0
                    && pn === SEED[30], "outputs not at their reset values");
    endtask

    initial begin
        void'($urandom(random_seed));
        #0.2 rst_n = 1'b0;
        #0.3 check_reset_values();

        // first run from reset
        pn_seed = SEED;
        pn_index = 1;
        start_after_release(23.3);
        wait (frame == 60);
        expect_that(conversions == 59, $sformatf("%0d conversions in 60 frames", conversions));

        // asynchronous reset in the middle of phi2
        #(reference + 60 * 100.0 + 61.7 - $realtime);
        expect_that(phi2 === 1'b1, "phi2 low before the reset");
        checking = 1'b0;
        rst_n = 1'b0;
        #0.1 check_reset_values();
        #40.0 check_reset_values();
        pn_seed = SEED;
        pn_index = 1;
        conversions = 0;
        start_after_release($realtime + 11.9);
        wait (frame == 5);
        expect_that(conversions == 4, $sformatf("%0d conversions after the reset", conversions));

        // reseed with a value, then with zero
        @(posedge clk) #1.0 seed = OTHER_SEED;
        reseed = 1'b1;
        @(posedge clk) #1.0 reseed = 1'b0;
        @(negedge sar_sample);
        pn_seed = OTHER_SEED;
        pn_index = 0;
        wait (frame == 45);

        @(posedge clk) #1.0 seed = '0;
        reseed = 1'b1;
        @(posedge clk) #1.0 reseed = 1'b0;
        @(negedge sar_sample);
        pn_seed = '0;
        pn_index = 0;
        wait (frame == 85);

        expect_that(conversions == 84, $sformatf("%0d conversions after the reset", conversions));
        $display("sequencer_tb: %0d checks, %0d failures", checks, failures);
        if (failures != 0)
            $fatal(1, "sequencer_tb failed");
        $display("PASS");
        $finish;
    end

    initial begin
        #20_000;
        $fatal(1, "sequencer_tb timed out");
    end

endmodule
