// Tolvern -- tolvern_seq_cosim: the sequencer with one input and one output vector, the
// form in which ngspice's d_cosim runs it under Icarus (bit 0 of each vector is the first
// node listed in the d_cosim instance).
`timescale 1ns / 1ps
module tolvern_seq_cosim (
    input  logic [3:0]  din,   // {cmp_lo, cmp_hi, rst_n, clk}
    output logic [29:0] dout   // {valid, code[8:0], phase-A controls, phase-B controls}
);
    logic [8:0] code;
    logic valid;
    logic a_top_b, a_vin_b, a_amp_b, a_rst_b, b_rst_b, b_amp_b, lz_b, negb;
    logic a_top_a, a_vin_a, a_smp_a, a_hold_a, a_dec_a, b_top_a, b_smp_a, b_smx_a,
          b_hold_a, b_dec_a, idle_a, lz_a;

    tolvern_seq u_seq (
        .clk(din[0]), .rst_n(din[1]), .cmp_hi(din[2]), .cmp_lo(din[3]),
        .a_top_b, .a_vin_b, .a_amp_b, .a_rst_b, .b_rst_b, .b_amp_b, .lz_b, .negb,
        .a_top_a, .a_vin_a, .a_smp_a, .a_hold_a, .a_dec_a, .b_top_a, .b_smp_a, .b_smx_a,
        .b_hold_a, .b_dec_a, .idle_a, .lz_a, .code, .valid
    );

    assign dout = {valid, code,
                   lz_a, idle_a, b_dec_a, b_hold_a, b_smx_a, b_smp_a, b_top_a,
                   a_dec_a, a_hold_a, a_smp_a, a_vin_a, a_top_a,
                   negb, lz_b, b_amp_b, b_rst_b, a_rst_b, a_amp_b, a_vin_b, a_top_b};
endmodule
