// Tolvern -- tolvern_seq_tb: self-checking bench of the sequencer around the model's front end
//
// The sequencer's RTL (rtl/tolvern_seq.sv) drives the real-number front end
// (tolvern_model_fe in model/tolvern_model.sv) and takes its comparator outputs from it.
// The front end takes its parameters as plusargs (the model's, all required); with the ideal
// ones (gains 2, DAC steps 1, offsets 0, levels +-vref/4 and 0, no noise, vref 0.6 V) every
// code must be the ideal mid-rise code floor((vin / 1.2 + 0.5) 512) within 0..511 (Tolvern
// architecture, section Algorithm), computed here from the input alone.
//
// The bench keeps its own count of rising edges since reset (edge 1 starts cycle 0) and
// checks, in the middle of every phase, against the Tolvern architecture, section Timing,
// and the sequencer's documented schedule:
//   - conversion k after reset is sampled at edge 10k+2 (the end of its cycle 0); VALID is
//     high in exactly the cycle that edge 10k+11 starts, with the ideal code of that
//     sample, and low in every other cycle: a missing, extra or wrong VALID is a failure,
//     as is an unknown VALID or code;
//   - every control holds its documented value in the phase it gates: phase-B controls in
//     phase B of each cycle, phase-A controls in phase A;
//   - no phase-B control changes but at a rising edge, when phase B ends, and no phase-A
//     control but at a falling edge, so neither changes while its own phase is high
//     (changes caused by the asynchronous reset are excepted).
// Stimulus, one conversion after another (one every 10 cycles): a ramp of 2 inputs an LSB
// from 8 LSB below to 8 LSB above the range, random inputs (fixed seed), inputs over the
// range, then conversions with a reset asserted in the middle of a conversion, at three
// different points, each followed by whole conversions that must be right; the interrupted
// conversion must give no VALID. Inputs stay at least 0.05 LSB from an ideal transition.
// Prints each failure with its reason (the first MAXPRINT; every one is counted), then the
// number of VALIDs seen against those expected (a difference is one more failure),
// "failures = N" and, at the end, "tolvern_seq_tb: done".
// Build: iverilog -g2012 -s tolvern_seq_tb rtl/tolvern_seq_tb.sv model/tolvern_model.sv
// rtl/tolvern_seq.sv; run with vvp and the model's plusargs (benches/logic.tcl).
`timescale 1ns / 1ps
module tolvern_seq_tb;
    localparam real TCLK     = 400.0;     // ns, one cycle of the 2.5 MHz clock
    localparam real LSB_V    = 1.2 / 512.0;
    localparam int  SEED     = 20261224;  // fixed: the inputs are the same every run
    localparam int  NRAND    = 400;       // random inputs
    localparam int  NAFTER   = 12;        // whole conversions after each mid-conversion reset
    localparam int  MAXPRINT = 40;        // failures printed one by one

    logic clk = 1'b0, rst_n = 1'b0;
    real  vin = 0.0;
    logic cmp_hi, cmp_lo;
    logic a_top_b, a_vin_b, a_amp_b, a_rst_b, b_rst_b, b_amp_b, lz_b, negb;
    logic a_top_a, a_vin_a, a_smp_a, a_hold_a, a_dec_a, b_top_a, b_smp_a, b_smx_a;
    logic b_hold_a, b_dec_a, idle_a, lz_a, valid;
    logic [8:0] code;

    tolvern_model_fe fe (
        .clk(clk), .vin(vin), .a_vin_b(a_vin_b), .a_vin_a(a_vin_a), .a_amp_b(a_amp_b),
        .b_amp_b(b_amp_b), .negb(negb), .a_smp_a(a_smp_a), .a_dec_a(a_dec_a),
        .b_smp_a(b_smp_a), .b_smx_a(b_smx_a), .b_dec_a(b_dec_a), .idle_a(idle_a),
        .lz_a(lz_a), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo));

    tolvern_seq seq (
        .clk(clk), .rst_n(rst_n), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo),
        .a_top_b(a_top_b), .a_vin_b(a_vin_b), .a_amp_b(a_amp_b), .a_rst_b(a_rst_b),
        .b_rst_b(b_rst_b), .b_amp_b(b_amp_b), .lz_b(lz_b), .negb(negb), .a_top_a(a_top_a),
        .a_vin_a(a_vin_a), .a_smp_a(a_smp_a), .a_hold_a(a_hold_a), .a_dec_a(a_dec_a),
        .b_top_a(b_top_a), .b_smp_a(b_smp_a), .b_smx_a(b_smx_a), .b_hold_a(b_hold_a),
        .b_dec_a(b_dec_a), .idle_a(idle_a), .lz_a(lz_a), .code(code), .valid(valid));

    always #(TCLK / 2.0) clk = ~clk;

    // The controls, and the cycles (0..9) in whose phase each is high, as documented in
    // rtl/tolvern_seq.sv and the Tolvern architecture, section Timing.
    wire [7:0] ctl_b = {a_top_b, a_vin_b, a_amp_b, a_rst_b, b_rst_b, b_amp_b, lz_b, negb};
    string name_b [8] = '{"a_top_b", "a_vin_b", "a_amp_b", "a_rst_b", "b_rst_b", "b_amp_b",
                          "lz_b", "negb"};
    // bit c of a mask: high in cycle c
    logic [9:0] mask_b [8] = '{
        10'b1101010101,   // a_top_b: 0 2 4 6 8 9
        10'b1000000001,   // a_vin_b: 9 0
        10'b0010101010,   // a_amp_b: 1 3 5 7
        10'b0101010100,   // a_rst_b: 2 4 6 8
        10'b1010101011,   // b_rst_b: 0 1 3 5 7 9
        10'b0101010100,   // b_amp_b: 2 4 6 8
        10'b0100000000,   // lz_b: 8 (level zero while the upper comparator tracks r8)
        10'b0000001100};  // negb: 2 3
    wire [11:0] ctl_a = {a_top_a, a_vin_a, a_smp_a, a_hold_a, a_dec_a, b_top_a, b_smp_a,
                         b_smx_a, b_hold_a, b_dec_a, idle_a, lz_a};
    string name_a [12] = '{"a_top_a", "a_vin_a", "a_smp_a", "a_hold_a", "a_dec_a", "b_top_a",
                           "b_smp_a", "b_smx_a", "b_hold_a", "b_dec_a", "idle_a", "lz_a"};
    logic [9:0] mask_a [12] = '{
        10'b0010101001,   // a_top_a: 0 3 5 7
        10'b0000000001,   // a_vin_a: 0
        10'b0010101000,   // a_smp_a: 3 5 7
        10'b0101010100,   // a_hold_a: 2 4 6 8
        10'b0010101010,   // a_dec_a: 1 3 5 7
        10'b0101010100,   // b_top_a: 2 4 6 8
        10'b0101010000,   // b_smp_a: 4 6 8
        10'b0000000100,   // b_smx_a: 2 (the reversal)
        10'b1010101000,   // b_hold_a: 3 5 7 9
        10'b0101010100,   // b_dec_a: 2 4 6 8
        10'b0000000011,   // idle_a: 0 1
        10'b1000000000};  // lz_a: 9 (level zero while the upper comparator latches b9)

    int   failures = 0;
    int   nedge = 0;          // rising edges since the last reset; 0 in reset
    real  sampled [$];        // the input each conversion since the last reset sampled
    int   nvalid = 0;         // VALIDs seen
    int   nexpected = 0;      // VALIDs expected
    realtime t_rise = -1.0, t_fall = -1.0, t_rst = -1.0;

    task automatic fail(input string why);
        failures++;
        if (failures <= MAXPRINT)
            $display("tolvern_seq_tb: FAIL at %.1f ns: %s", $realtime, why);
    endtask

    // The ideal mid-rise code of vin, 0..511.
    function automatic int ideal_code(input real v);
        real c;
        c = $floor((v / 1.2 + 0.5) * 512.0);
        if (c < 0.0)   return 0;
        if (c > 511.0) return 511;
        return int'(c);
    endfunction

    // The edge count and each conversion's sample (the sample ends at edge 10k+2).
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nedge = 0;
            sampled.delete();
            t_rst = $realtime;
        end else begin
            nedge++;
            t_rise = $realtime;
            if (nedge % 10 == 2) sampled.push_back(vin);
        end
    end
    always @(negedge clk) t_fall = $realtime;

    // Controls change only at the edge that ends their own phase.
    always @(ctl_b) begin
        if (rst_n === 1'b1 && $realtime != t_rst) begin
            if (clk !== 1'b1)
                fail($sformatf("a phase-B control changed while phase B is high (clk low): %b",
                               ctl_b));
            else if ($realtime != t_rise)
                fail($sformatf("a phase-B control changed away from a rising edge: %b", ctl_b));
        end
    end
    always @(ctl_a) begin
        if (rst_n === 1'b1 && $realtime != t_rst) begin
            if (clk !== 1'b0)
                fail($sformatf("a phase-A control changed while phase A is high (clk high): %b",
                               ctl_a));
            else if ($realtime != t_fall)
                fail($sformatf("a phase-A control changed away from a falling edge: %b", ctl_a));
        end
    end

    // Middle of phase A: the phase-A controls of this cycle.
    always @(posedge clk) begin
        #(TCLK / 4.0);
        if (rst_n === 1'b1 && nedge >= 1) begin
            int c;
            c = (nedge - 1) % 10;
            for (int i = 0; i < 12; i++)
                if (ctl_a[11 - i] !== mask_a[i][c])
                    fail($sformatf("%s is %b in phase A of cycle %0d, documented %b", name_a[i],
                                   ctl_a[11 - i], c, mask_a[i][c]));
        end
    end

    // Middle of phase B: the phase-B controls, and VALID with its code.
    always @(negedge clk) begin
        #(TCLK / 4.0);
        if (rst_n === 1'b1 && nedge >= 1) begin
            int c, k, want;
            c = (nedge - 1) % 10;
            for (int i = 0; i < 8; i++)
                if (ctl_b[7 - i] !== mask_b[i][c])
                    fail($sformatf("%s is %b in phase B of cycle %0d, documented %b", name_b[i],
                                   ctl_b[7 - i], c, mask_b[i][c]));
            if (valid === 1'b1) nvalid++;
            if (c == 0 && nedge >= 11) begin
                nexpected++;
                k = (nedge - 11) / 10;
                want = (k < sampled.size()) ? ideal_code(sampled[k]) : -1;
                if (k >= sampled.size())
                    fail($sformatf("conversion %0d since reset has no sample", k));
                else if (valid !== 1'b1)
                    fail($sformatf("VALID missing (%b) for conversion %0d since reset", valid, k));
                else if ($isunknown(code))
                    fail($sformatf("code of conversion %0d since reset is unknown: %b", k, code));
                else if (code != want)
                    fail($sformatf("conversion %0d since reset, vin %.6f V: code %0d, ideal %0d",
                                   k, sampled[k], code, want));
            end else if (valid !== 1'b0) begin
                fail($sformatf("VALID %b in cycle %0d (edge %0d since reset): none is due", valid,
                               c, nedge));
            end
        end
    end

    // The input applied for conversion k (k >= 1) in phase B of cycle 9 of the one before,
    // when set A starts tracking; conversion 0's before reset ends. Returns once it is set.
    task automatic apply_next(input int k, input real v);
        do @(negedge clk); while (nedge != 10 * k);
        #(TCLK / 8.0);
        vin = v;
    endtask

    // Converts the inputs in stim, one conversion after another from a reset released
    // before the call (and vin set to stim[0]), then waits for the last one's VALID to be
    // checked. (A queue is not passed as a task argument: Icarus 13 stops on it.)
    real stim [$];
    task automatic convert();
        for (int k = 1; k < stim.size(); k++) apply_next(k, stim[k]);
        do @(negedge clk); while (nedge != 10 * stim.size() + 1);
        #(TCLK / 4.0 + 10.0);   // just after that VALID's check
    endtask

    // Reset low from now over the next rising and falling edges, with vin set to v
    // meanwhile; released in the middle of the phase B that follows.
    task automatic reset_now(input real v);
        rst_n = 1'b0;
        vin = v;
        @(posedge clk);
        @(negedge clk);
        #(TCLK / 4.0);
        rst_n = 1'b1;
    endtask

    // An input at least 0.05 LSB from an ideal transition: code c's step, fraction f.
    function automatic real at_code(input real c, input real f);
        return -0.6 + (c + f) * LSB_V;
    endfunction

    // over range: a quarter LSB beyond each end, then 50, 300 and 600 mV beyond
    real v_or [8] = '{0.6 + 0.25 * LSB_V, -0.6 - 0.25 * LSB_V, 0.65, -0.65, 0.9, -0.9,
                      1.2, -1.2};

    // the reset points, in cycles from the rising edge that starts cycle 9 of the
    // conversion before the interrupted one: the middle of phase A of cycle 5, of phase B
    // of cycle 8 (the upper comparator at level zero), of phase B of cycle 2
    real stops [3] = '{6.25, 9.75, 3.75};

    int seed = SEED;
    // a uniform draw in [0, 1)
    function automatic real uniform();
        return $unsigned($random(seed)) / 4294967296.0;
    endfunction

    initial begin
        // the ramp: 2 inputs an LSB, at 1/4 and 3/4 of each step, from -8 to 520 LSB
        for (int c = -8; c < 520; c++) begin
            stim.push_back(at_code(c, 0.25));
            stim.push_back(at_code(c, 0.75));
        end
        // random inputs over the range, each in the middle 90% of its step
        for (int i = 0; i < NRAND; i++)
            stim.push_back(at_code($floor(uniform() * 512.0), 0.05 + 0.9 * uniform()));
        // over range (codes 511 and 0)
        foreach (v_or[i]) stim.push_back(v_or[i]);
        // the first conversions from reset, from time 0 with the reset low
        vin = stim[0];
        #(1.25 * TCLK) rst_n = 1'b1;
        convert();

        // a reset in the middle of a conversion, at three points; the conversions after each
        // are checked, the interrupted one must give no VALID
        foreach (stops[s]) begin
            stim.delete();
            for (int i = 0; i < NAFTER; i++)
                stim.push_back(at_code($floor(uniform() * 512.0), 0.05 + 0.9 * uniform()));
            // the next conversion is the one interrupted; its input is set in phase B of
            // cycle 9 (0.625 cycles after the edge that starts it)
            apply_next(nedge / 10 + 1, at_code(100.0 + 150.0 * s, 0.5));
            #((stops[s] - 0.625) * TCLK);
            reset_now(stim[0]);
            convert();
        end

        $display("tolvern_seq_tb: %0d VALIDs seen, %0d expected", nvalid, nexpected);
        if (nvalid != nexpected)
            fail($sformatf("%0d VALIDs seen, %0d expected", nvalid, nexpected));
        $display("failures = %0d", failures);
        $display("tolvern_seq_tb: done");
        $finish;
    end

    // A stuck bench must not run forever: the stimulus takes under 20000 cycles.
    initial begin
        #(25000.0 * TCLK);
        $display("tolvern_seq_tb: FAIL: the stimulus did not end in 25000 cycles");
        $fatal(1, "tolvern_seq_tb: time-out");
    end
endmodule
