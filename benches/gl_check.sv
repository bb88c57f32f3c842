// Tolvern -- gl_check: equivalence of the sequencer's gate-level netlist
// (build/rtl/tolvern_seq_gl.v, module tolvern_seq_gl, on the kit's cell models) with its
// RTL (rtl/tolvern_seq.sv), in Icarus. Both get the same clock (400 ns, phase A = clk
// high), reset and pseudo-random comparator outputs (fixed seed), which change in the
// middle of each phase as the comparators' latched outputs do, away from both clock edges.
// Every one of the 30 outputs is compared twice in each half cycle, in its middle and 1 ns
// before the edge that ends it, from the first reset on; an X or Z on either side is a
// failure, as is any difference. Stimulus: reset over three cycles, NCONV whole
// conversions, a second reset asserted in the middle of phase A of a conversion, then NCONV
// more. Prints each failure (the first 20), then a summary line; exits 1 (through $fatal)
// on any failure. Build and run: make gl_check.
`timescale 1ns / 1ps
module gl_check;
    localparam int NCONV  = 24;        // conversions after each reset
    localparam int TCLK   = 400;       // ns, one cycle
    localparam int SEED   = 20240917;  // fixed: the run is the same every time

    logic clk = 1'b0, rst_n = 1'b1, cmp_hi = 1'b0, cmp_lo = 1'b0;
    wire [29:0] o_rtl, o_gl;
    int seed = SEED;
    int fails = 0, checks = 0;
    bit armed = 1'b0;  // comparisons start after the first reset edge

    string names [30] = '{"a_top_b", "a_vin_b", "a_amp_b", "a_rst_b", "b_rst_b", "b_amp_b",
        "lz_b", "negb", "a_top_a", "a_vin_a", "a_smp_a", "a_hold_a", "a_dec_a", "b_top_a",
        "b_smp_a", "b_smx_a", "b_hold_a", "b_dec_a", "idle_a", "lz_a", "code[0]", "code[1]",
        "code[2]", "code[3]", "code[4]", "code[5]", "code[6]", "code[7]", "code[8]", "valid"};

`define TOLVERN_SEQ_PORTS(o) \
        .clk(clk), .rst_n(rst_n), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo), \
        .a_top_b(o[0]), .a_vin_b(o[1]), .a_amp_b(o[2]), .a_rst_b(o[3]), .b_rst_b(o[4]), \
        .b_amp_b(o[5]), .lz_b(o[6]), .negb(o[7]), .a_top_a(o[8]), .a_vin_a(o[9]), \
        .a_smp_a(o[10]), .a_hold_a(o[11]), .a_dec_a(o[12]), .b_top_a(o[13]), .b_smp_a(o[14]), \
        .b_smx_a(o[15]), .b_hold_a(o[16]), .b_dec_a(o[17]), .idle_a(o[18]), .lz_a(o[19]), \
        .code(o[28:20]), .valid(o[29])

    tolvern_seq    u_rtl (`TOLVERN_SEQ_PORTS(o_rtl));
    tolvern_seq_gl u_gl  (`TOLVERN_SEQ_PORTS(o_gl));

    task automatic compare(input string when);
        checks++;
        for (int i = 0; i < 30; i++) begin
            if ($isunknown(o_gl[i]) || $isunknown(o_rtl[i]) || o_gl[i] !== o_rtl[i]) begin
                fails++;
                if (fails <= 20)
                    $display("gl_check: FAIL at %t (%s): %s gate-level %b, RTL %b",
                             $time, when, names[i], o_gl[i], o_rtl[i]);
            end
        end
    endtask

    // clock: rising edges at TCLK/2 + k TCLK
    always #(TCLK / 2) clk = ~clk;

    // comparator outputs: new random values in the middle of each phase
    always @(clk) begin
        #(TCLK / 8);
        cmp_hi = $random(seed) & 1;
        cmp_lo = $random(seed) & 1;
    end

    // samples: middle of each half cycle and 1 ns before its end
    always @(clk) begin
        #(TCLK / 4);
        if (armed) compare(clk ? "mid phase A" : "mid phase B");
        #(TCLK / 4 - 1);
        if (armed) compare(clk ? "end of phase A" : "end of phase B");
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);
        // first reset: asserted in phase B, held three cycles, released in phase B
        #(TCLK / 8) rst_n = 1'b0;
        #1 armed = 1'b1;
        compare("in reset");
        #(3 * TCLK + TCLK / 8 - 1) rst_n = 1'b1;
        #(NCONV * 10 * TCLK + 4 * TCLK + TCLK / 2 + 40);
        // second reset: asynchronous, in the middle of phase A of a conversion
        rst_n = 1'b0;
        #1 compare("reset asserted");
        #(2 * TCLK + 3) rst_n = 1'b1;
        #(NCONV * 10 * TCLK + 2 * TCLK);
        $display("gl_check: %0d samples of 30 outputs over 2 x %0d conversions, %0d failures",
                 checks, NCONV, fails);
        if (fails != 0 || checks < 4 * NCONV * 10)
            $fatal(1, "gl_check: the gate-level sequencer differs from its RTL");
        $display("gl_check: PASS");
        $finish;
    end
endmodule
