// Tolvern -- tolvern_seq_reset_tb: reset test of the sequencer in Icarus, counting unknown outputs
//
// The sequencer (rtl/tolvern_seq.sv) alone, from time 0 with rst_n driven low and both
// comparator outputs unknown (X), as at power-up. Each of its 30 outputs (code, valid and
// every switch control) is checked for X or Z at these instants:
//   - 1 ns after the reset asserts at time 0, and in the middle of each phase and 1 ns after
//     each clock edge while it is held (two and a quarter cycles);
//   - after its release in the middle of phase B, 1 ns after every clock edge and in the
//     middle of every phase over three whole conversions; the comparator outputs stay X
//     until 50 ns after the first rising edge (the comparators have latched once by then),
//     then take pseudo-random values (fixed seed) 50 ns after each rising edge;
//   - a second reset asserted in the middle of phase A of cycle 5, the comparator outputs X
//     again until 50 ns after the first rising edge after its release: the same instants
//     over the reset and two whole conversions after it.
// Prints each instant with an unknown output (the first MAXPRINT), then "unknown_outputs = N",
// the count of output bits found X or Z over all instants, and "tolvern_seq_reset_tb: done".
// Build: iverilog -g2012 -o ... rtl/tolvern_seq_reset_tb.sv rtl/tolvern_seq.sv; run with vvp.
`timescale 1ns / 1ps
module tolvern_seq_reset_tb;
    localparam real TCLK     = 400.0;     // ns, one cycle of the 2.5 MHz clock
    localparam int  SEED     = 20261225;  // fixed: the comparator outputs are the same every run
    localparam int  MAXPRINT = 40;

    logic clk = 1'b0;
    logic rst_n, cmp_hi, cmp_lo;
    wire [29:0] o;
    int unknown = 0, instants = 0, printed = 0;
    int seed = SEED;
    bit cmp_known = 1'b0;   // comparator outputs driven 0/1 from the next rising edge on
    bit watch = 1'b0;       // check 1 ns after each clock edge and in the middle of each phase

    string names [30] = '{"a_top_b", "a_vin_b", "a_amp_b", "a_rst_b", "b_rst_b", "b_amp_b",
        "lz_b", "negb", "a_top_a", "a_vin_a", "a_smp_a", "a_hold_a", "a_dec_a", "b_top_a",
        "b_smp_a", "b_smx_a", "b_hold_a", "b_dec_a", "idle_a", "lz_a", "code[0]", "code[1]",
        "code[2]", "code[3]", "code[4]", "code[5]", "code[6]", "code[7]", "code[8]", "valid"};

    tolvern_seq dut (
        .clk(clk), .rst_n(rst_n), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo),
        .a_top_b(o[0]), .a_vin_b(o[1]), .a_amp_b(o[2]), .a_rst_b(o[3]), .b_rst_b(o[4]),
        .b_amp_b(o[5]), .lz_b(o[6]), .negb(o[7]), .a_top_a(o[8]), .a_vin_a(o[9]),
        .a_smp_a(o[10]), .a_hold_a(o[11]), .a_dec_a(o[12]), .b_top_a(o[13]), .b_smp_a(o[14]),
        .b_smx_a(o[15]), .b_hold_a(o[16]), .b_dec_a(o[17]), .idle_a(o[18]), .lz_a(o[19]),
        .code(o[28:20]), .valid(o[29]));

    always #(TCLK / 2.0) clk = ~clk;

    // Counts the output bits that are X or Z now, and prints them.
    task automatic check(input string when);
        string bad;
        int n;
        bad = "";
        n = 0;
        for (int i = 0; i < 30; i++)
            if ($isunknown(o[i])) begin
                n++;
                bad = {bad, " ", names[i], "=", (o[i] === 1'bz) ? "z" : "x"};
            end
        instants++;
        unknown += n;
        if (n > 0 && printed < MAXPRINT) begin
            printed++;
            $display("tolvern_seq_reset_tb: at %.1f ns (%s) %0d unknown:%s", $realtime, when,
                     n, bad);
        end
    endtask

    always @(posedge clk) begin
        #1;
        if (watch) check("1 ns after a rising edge");
        #(TCLK / 4.0 - 1.0);
        if (watch) check("middle of phase A");
    end
    always @(negedge clk) begin
        #1;
        if (watch) check("1 ns after a falling edge");
        #(TCLK / 4.0 - 1.0);
        if (watch) check("middle of phase B");
    end

    // The comparator outputs: X until armed, then a new pseudo-random pair 50 ns after each
    // rising edge (the comparators latch in phase A).
    always @(posedge clk) begin
        #(TCLK / 8.0);
        if (cmp_known) begin
            cmp_hi = $random(seed);
            cmp_lo = cmp_hi | $random(seed);   // cmp_hi implies cmp_lo (levels in order)
        end else begin
            cmp_hi = 1'bx;
            cmp_lo = 1'bx;
        end
    end

    // Waits for n rising edges, then arms the comparators at the next one.
    task automatic run_cycles(input int n);
        @(posedge clk);
        cmp_known = 1'b1;
        repeat (n - 1) @(posedge clk);
    endtask

    initial begin
        rst_n = 1'b0;
        cmp_hi = 1'bx;
        cmp_lo = 1'bx;
        watch = 1'b1;
        #1 check("1 ns after reset asserts at time 0");
        // held two and a quarter cycles (two rising and two falling edges), released in the
        // middle of phase B
        #(2.25 * TCLK - 1.0) rst_n = 1'b1;
        check("at the release");
        run_cycles(30);                       // three whole conversions
        // to the middle of phase A of cycle 5: rising edge 1 after the release started
        // cycle 0, run_cycles ended at edge 30; edge 36 starts cycle 5, then a quarter cycle
        repeat (6) @(posedge clk);
        #(TCLK / 4.0);
        rst_n = 1'b0;
        cmp_known = 1'b0;
        cmp_hi = 1'bx;
        cmp_lo = 1'bx;
        #1 check("1 ns after a reset asserts in the middle of phase A of cycle 5");
        @(negedge clk);
        @(negedge clk);
        #(TCLK / 4.0);
        rst_n = 1'b1;
        check("at the release");
        run_cycles(20);                       // two whole conversions
        @(negedge clk);
        #(TCLK / 2.0 - 1.0);
        watch = 1'b0;
        $display("tolvern_seq_reset_tb: %0d instants checked, 30 outputs each", instants);
        $display("unknown_outputs = %0d", unknown);
        $display("tolvern_seq_reset_tb: done");
        $finish;
    end

    // A stuck bench must not run forever.
    initial begin
        #(200.0 * TCLK);
        $display("tolvern_seq_reset_tb: FAIL: the stimulus did not end in 200 cycles");
        $fatal(1, "tolvern_seq_reset_tb: time-out");
    end
endmodule
