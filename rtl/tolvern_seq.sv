// Tolvern -- tolvern_seq: sequencer of the 9-bit RSD cyclic converter.
//
// Clocked by phase A of the clock generator (PH_A): its rising edge starts phase A of a
// cycle, its falling edge ends it. A conversion is ten cycles: 0 samples the input, 1..9
// decide. Controls that gate a phase-B switch are registered on the rising edge (they change
// while phase B is low); controls that gate a phase-A switch are registered on the falling
// edge for the next cycle (they change while phase A is low). The switch driver ANDs each
// control with its phase.
//
// Capacitor sets alternate: set A amplifies in odd cycles (1B, 3B, 5B, 7B), set B in even
// ones (2B .. 8B). After amplifying in phase B a set holds the residue through the next
// phase A while the other set samples it; then it resets in phase B. In cycle 2 set B
// samples the output crossed, which reverses the residue's sign once; the comparators saw
// the output before that reversal, so the digit d2 is negated. From 9B to the end of 1A the
// OTA idles in unity gain. The upper comparator's level is zero over 8B and 9A (b9, a sign
// decision).
//
// Digits: d = +1 if cmp_hi, -1 if not cmp_lo, else 0 (cmp_hi: residue above +Vref/4,
// cmp_lo: residue above -Vref/4). Reconstruction, with d2 already negated:
//     code = 256 + 128 d1 - sum(i=2..8) 2^(8-i) d_i - b9,   saturated to 0..511.
// code and valid update once per conversion, at the start of the cycle 0 that follows
// cycle 9, one conversion after the input was sampled; valid is high for that cycle 0.
module tolvern_seq (
    input  logic       clk,      // PH_A from the clock generator
    input  logic       rst_n,    // asynchronous, active low
    input  logic       cmp_hi,   // upper comparator's held output
    input  logic       cmp_lo,   // lower comparator's held output
    // phase-B controls (registered on the rising edge, for phase B of this cycle)
    output logic       a_top_b,  // set A top plates to VCMI: reset (2,4,6,8) and input sample (9,0)
    output logic       a_vin_b,  // set A bottom plates to VIN, comparators track VIN, OTA idle (9,0)
    output logic       a_amp_b,  // set A amplifies (1,3,5,7)
    output logic       a_rst_b,  // set A bottom plates to VCM (2,4,6,8)
    output logic       b_rst_b,  // set B top plates to VCMI, bottom plates to VCM (0,1,3,5,7,9)
    output logic       b_amp_b,  // set B amplifies (2,4,6,8)
    output logic       lz_b,     // upper comparator level zero while it tracks r8 (8)
    output logic       negb,     // set B's DAC uses the negated digit (2, and its hold in 3)
    // phase-A controls (registered on the falling edge, for phase A of the next cycle)
    output logic       a_top_a,  // set A top plates to VCMI: input (0) and residue sample (3,5,7)
    output logic       a_vin_a,  // set A bottom plates to VIN (0)
    output logic       a_smp_a,  // set A bottom plates to OUT, straight (3,5,7)
    output logic       a_hold_a, // set A holds the residue (2,4,6,8)
    output logic       a_dec_a,  // the comparators' decision is latched for set A's DAC (1,3,5,7)
    output logic       b_top_a,  // set B top plates to VCMI (2,4,6,8)
    output logic       b_smp_a,  // set B bottom plates to OUT, straight (4,6,8)
    output logic       b_smx_a,  // set B bottom plates to OUT, crossed: the sign reversal (2)
    output logic       b_hold_a, // set B holds the residue (3,5,7,9)
    output logic       b_dec_a,  // the decision is latched for set B's DAC (2,4,6,8)
    output logic       idle_a,   // OTA in unity gain (0,1)
    output logic       lz_a,     // upper comparator level zero while it latches b9 (9)
    output logic [8:0] code,
    output logic       valid
);
    logic [3:0] cyc;      // cycle whose phase A the last rising edge started
    logic [3:0] nxt;      // the next cycle
    logic       primed;   // a whole conversion has been sampled since reset
    logic signed [1:0] d [1:8];
    logic       b9;

    assign nxt = (cyc == 4'd9) ? 4'd0 : cyc + 4'd1;

    // A digit from the two comparator outputs.
    function automatic logic signed [1:0] digit(input logic hi, input logic lo);
        if (hi)       digit = 2'sd1;
        else if (!lo) digit = -2'sd1;
        else          digit = 2'sd0;
    endfunction

    // Reconstruction; sums in 12-bit signed arithmetic, then saturation.
    function automatic logic [8:0] rebuild(input logic signed [1:0] d1, d2, d3, d4, d5, d6, d7,
                                           d8, input logic bit9);
        logic signed [11:0] s;
        s = 12'sd256 + 12'sd128 * d1 - 12'sd64 * d2 - 12'sd32 * d3 - 12'sd16 * d4
            - 12'sd8 * d5 - 12'sd4 * d6 - 12'sd2 * d7 - 12'sd1 * d8 - (bit9 ? 12'sd1 : 12'sd0);
        if (s < 0)          rebuild = 9'd0;
        else if (s > 511)   rebuild = 9'd511;
        else                rebuild = s[8:0];
    endfunction

    // Cycle counter and phase-B controls.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cyc     <= 4'd9;
            primed  <= 1'b0;
            // in reset the converter sits in its sampling state: set A tracks the input,
            // set B is held reset, the OTA idles in unity gain
            a_top_b <= 1'b1; a_vin_b <= 1'b1; a_amp_b <= 1'b0; a_rst_b <= 1'b0;
            b_rst_b <= 1'b1; b_amp_b <= 1'b0; lz_b <= 1'b0; negb <= 1'b0;
            code    <= 9'd0;
            valid   <= 1'b0;
        end else begin
            cyc     <= nxt;
            a_vin_b <= (nxt == 4'd9) || (nxt == 4'd0);
            a_rst_b <= (nxt == 4'd2) || (nxt == 4'd4) || (nxt == 4'd6) || (nxt == 4'd8);
            a_top_b <= (nxt == 4'd9) || (nxt == 4'd0) || (nxt == 4'd2) || (nxt == 4'd4)
                       || (nxt == 4'd6) || (nxt == 4'd8);
            a_amp_b <= (nxt == 4'd1) || (nxt == 4'd3) || (nxt == 4'd5) || (nxt == 4'd7);
            b_amp_b <= (nxt == 4'd2) || (nxt == 4'd4) || (nxt == 4'd6) || (nxt == 4'd8);
            b_rst_b <= (nxt == 4'd0) || (nxt == 4'd1) || (nxt == 4'd3) || (nxt == 4'd5)
                       || (nxt == 4'd7) || (nxt == 4'd9);
            lz_b    <= (nxt == 4'd8);
            negb    <= (nxt == 4'd2) || (nxt == 4'd3);
            if (nxt == 4'd1) primed <= 1'b1;
            // cycle 0 begins: the digits of the conversion just finished are complete
            if (nxt == 4'd0 && primed) begin
                code  <= rebuild(d[1], d[2], d[3], d[4], d[5], d[6], d[7], d[8], b9);
                valid <= 1'b1;
            end else begin
                valid <= 1'b0;
            end
        end
    end

    // Digits (read at the end of phase A, long after the comparators decided) and the
    // phase-A controls for the next cycle.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 1; i <= 8; i++) d[i] <= 2'sd0;
            b9       <= 1'b0;
            a_top_a  <= 1'b1; a_vin_a <= 1'b1; a_smp_a <= 1'b0; a_hold_a <= 1'b0;
            a_dec_a  <= 1'b0; b_top_a <= 1'b0; b_smp_a <= 1'b0; b_smx_a  <= 1'b0;
            b_hold_a <= 1'b0; b_dec_a <= 1'b0; idle_a  <= 1'b1; lz_a     <= 1'b0;
        end else begin
            if (cyc == 4'd2)
                d[2] <= -digit(cmp_hi, cmp_lo);   // decided on -r1: negate
            else if (cyc >= 4'd1 && cyc <= 4'd8)
                d[cyc] <= digit(cmp_hi, cmp_lo);
            if (cyc == 4'd9)
                b9 <= cmp_hi;                     // upper comparator at level zero: r8 > 0
            a_top_a  <= (nxt == 4'd0) || (nxt == 4'd3) || (nxt == 4'd5) || (nxt == 4'd7);
            a_vin_a  <= (nxt == 4'd0);
            a_smp_a  <= (nxt == 4'd3) || (nxt == 4'd5) || (nxt == 4'd7);
            a_hold_a <= (nxt == 4'd2) || (nxt == 4'd4) || (nxt == 4'd6) || (nxt == 4'd8);
            a_dec_a  <= (nxt == 4'd1) || (nxt == 4'd3) || (nxt == 4'd5) || (nxt == 4'd7);
            b_top_a  <= (nxt == 4'd2) || (nxt == 4'd4) || (nxt == 4'd6) || (nxt == 4'd8);
            b_smp_a  <= (nxt == 4'd4) || (nxt == 4'd6) || (nxt == 4'd8);
            b_smx_a  <= (nxt == 4'd2);
            b_hold_a <= (nxt == 4'd3) || (nxt == 4'd5) || (nxt == 4'd7) || (nxt == 4'd9);
            b_dec_a  <= (nxt == 4'd2) || (nxt == 4'd4) || (nxt == 4'd6) || (nxt == 4'd8);
            idle_a   <= (nxt == 4'd0) || (nxt == 4'd1);
            lz_a     <= (nxt == 4'd9);
        end
    end
endmodule
