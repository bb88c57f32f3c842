// Tolvern -- tolvern_model: real-number model of the converter, its analog front end around
// the sequencer's own RTL (rtl/tolvern_seq.sv), for Icarus (iverilog -g2012).
//
// The front end (tolvern_model_fe) follows the Tolvern architecture, sections Algorithm and
// Timing. Voltages are differential, vref = VREFP - VREFN. With a set's gain g, DAC step k
// and offset off (volts at OUT), the comparators' digit d (+1 above level_hi, -1 not above level_lo,
// else 0) and the digit its DAC uses:
//     cycle 0    vs   = vin + n,  n Gaussian with sigma noise_v (input-referred)
//     cycle 1    OUT1 = gain_a vs      - dac_a d1 vref + offset_a_v + cycle1_offset_v
//     cycle 2    OUT2 = gain_b (-OUT1) - dac_b d2 vref + offset_b_v
//     cycle i    OUT_i = g OUT_(i-1)   - k d_i vref + off,  i = 3..8,
//                set A (gain_a, dac_a, offset_a_v) in odd cycles, set B (gain_b, dac_b,
//                offset_b_v) in even
//     cycle 9    b9 = OUT8 > level_zero_v
// With Cs = Cf and an ideal OTA, g = 1 + Cs/Cf = 2 and k = Cs/Cf = 1; the OTA's finite
// gain scales both (k = g/2), a ratio error of the capacitors moves them together (k = g - 1),
// so both are parameters.
// OUT1 carries 2x - d1 = -r1; set B samples it crossed in cycle 2 (the reversal), so the
// digit the comparators decide on OUT1 is negated, both in the sequencer's reconstruction
// and in set B's DAC (d2 above is that negated digit). The comparators decide in phase A on
// what their inputs hold: the sample in cycle 1, OUT in cycles 2..9, the upper one against
// level_zero_v while the sequencer's lz_a is high (cycle 9). Code and valid come from the
// sequencer's reconstruction.
//
// Run-time parameters, all required (no default; a missing or garbled one is $fatal):
//   +gain_a= +gain_b=                       closed-loop gain of capacitor set A, set B
//   +dac_a= +dac_b=                         each set's DAC step, in units of vref (ideal 1)
//   +offset_a_v= +offset_b_v=               offset added to OUT by each amplification, V
//   +cycle1_offset_v=                       extra offset of cycle 1 (set A from the idle), V
//   +level_hi_v= +level_lo_v= +level_zero_v= comparator levels at OUT, V (ideal +-vref/4, 0)
//   +noise_v=                               input-referred noise, V rms
//   +vref_v=                                VREFP - VREFN, V
//   +seed=                                  noise seed, a decimal integer
//   +inputs=FILE                            input voltages, one a line, in order ('#' lines
//                                           are comments)
//   +codes=FILE                             written: one code a line, in input order
// noise_v is an estimate: the sampling capacitors' kT/C, 0.13 mV rms differential per
// sample (Tolvern architecture, section Blocks, cap_array), plus the OTA's and the
// residue samples' noise referred to the input; the model lumps it all into cycle 0.
// The MDAC is linear here: OUT is not clipped at the OTA's swing.
`timescale 1ns / 1ps

// A required real plusarg: $fatal when missing or not a number.
function automatic real tolvern_real_arg(input string name);
    string s, rest;
    real v;
    int n;
    if (!$value$plusargs({name, "=%s"}, s))
        $fatal(1, "tolvern_model: plusarg +%s= is missing (no default)", name);
    n = $sscanf(s, "%f%s", v, rest);
    if (n != 1 || v != v || v - v != 0.0)   // garbled, NaN or infinite
        $fatal(1, "tolvern_model: +%s=%s is not a number", name, s);
    return v;
endfunction

// The analog front end: sampling, the two comparators, the MDAC with its two capacitor sets.
// Clocked by PH_A (clk high = phase A) in lockstep with the sequencer, driven by its controls.
module tolvern_model_fe (
    input  logic clk,
    input  real  vin,
    // the sequencer's controls (rtl/tolvern_seq.sv)
    input  logic a_vin_b, a_vin_a, a_amp_b, b_amp_b, negb,
    input  logic a_smp_a, a_dec_a, b_smp_a, b_smx_a, b_dec_a, idle_a, lz_a,
    output logic cmp_hi, cmp_lo
);
    real gain_a, gain_b, dac_a, dac_b, offset_a_v, offset_b_v, cycle1_offset_v;
    real level_hi_v, level_lo_v, level_zero_v, noise_v, vref_v;
    int  seed;

    real va;     // set A's sample (the input in cycle 0, OUT in cycles 3, 5, 7)
    real vb;     // set B's sample (-OUT in cycle 2, OUT in cycles 4, 6, 8)
    real out;    // OUT, the OTA's differential output
    real vc;     // what the comparators decide on
    int  dig_a, dig_b;  // digits latched for each set's DAC

    initial begin
        string s;
        gain_a          = tolvern_real_arg("gain_a");
        gain_b          = tolvern_real_arg("gain_b");
        dac_a           = tolvern_real_arg("dac_a");
        dac_b           = tolvern_real_arg("dac_b");
        offset_a_v      = tolvern_real_arg("offset_a_v");
        offset_b_v      = tolvern_real_arg("offset_b_v");
        cycle1_offset_v = tolvern_real_arg("cycle1_offset_v");
        level_hi_v      = tolvern_real_arg("level_hi_v");
        level_lo_v      = tolvern_real_arg("level_lo_v");
        level_zero_v    = tolvern_real_arg("level_zero_v");
        noise_v         = tolvern_real_arg("noise_v");
        vref_v          = tolvern_real_arg("vref_v");
        if (!$value$plusargs("seed=%s", s))
            $fatal(1, "tolvern_model: plusarg +seed= is missing (no default)");
        if (s.len() == 0 || s.len() > 9)
            $fatal(1, "tolvern_model: +seed=%s is not a decimal integer of 1 to 9 digits", s);
        for (int i = 0; i < s.len(); i++)
            if (s[i] < "0" || s[i] > "9")
                $fatal(1, "tolvern_model: +seed=%s is not a decimal integer of 1 to 9 digits", s);
        seed = s.atoi();
        if (noise_v < 0.0) $fatal(1, "tolvern_model: +noise_v= is negative");
        if (vref_v <= 0.0) $fatal(1, "tolvern_model: +vref_v= is not positive");
        out = 0.0; va = 0.0; vb = 0.0; dig_a = 0; dig_b = 0;
    end

    // A standard normal draw (Box-Muller on two uniform draws in (0, 1)); advances seed.
    function real gauss();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic int digit(input logic hi, input logic lo);
        return hi ? 1 : (!lo ? -1 : 0);
    endfunction

    // Rising edge: phase B ends, phase A begins. The sample ends at the edge that closes
    // cycle 0 (a_vin_b high in the phase B just ended, a_vin_a low: not cycle 9); the
    // comparators then latch on what they held: the sample in cycle 1, OUT after.
    always @(posedge clk) begin
        if (a_vin_b && !a_vin_a) begin
            va = vin + noise_v * gauss();
            vc = va;
        end else begin
            vc = out;
        end
        cmp_hi <= lz_a ? (vc > level_zero_v) : (vc > level_hi_v);
        cmp_lo <= vc > level_lo_v;
    end

    // Falling edge: phase A ends (the sets that sampled OUT in it hold their sample, the
    // decision is latched for the DAC), phase B begins: one set amplifies, or the OTA idles.
    always @(negedge clk) begin
        if (a_dec_a) dig_a = digit(cmp_hi, cmp_lo);
        if (b_dec_a) dig_b = digit(cmp_hi, cmp_lo);
        if (a_smp_a) va = out;
        if (b_smp_a) vb = out;
        if (b_smx_a) vb = -out;              // crossed: the reversal
        if (a_amp_b)
            out = gain_a * va - dac_a * dig_a * vref_v + offset_a_v
                  + (idle_a ? cycle1_offset_v : 0.0);   // idle_a in phase A: cycle 1
        else if (b_amp_b)
            out = gain_b * vb - dac_b * (negb ? -dig_b : dig_b) * vref_v
                  + offset_b_v;
        else if (a_vin_b)
            out = 0.0;                       // the OTA idles in unity gain
    end
endmodule

// The converter: front end and sequencer, driven from an input file, codes to a file.
module tolvern_model;
    localparam real TCLK = 400.0;  // ns, one cycle of the 2.5 MHz clock

    logic clk = 1'b0, rst_n;
    real  vin = 0.0;
    logic cmp_hi, cmp_lo;
    logic a_top_b, a_vin_b, a_amp_b, a_rst_b, b_rst_b, b_amp_b, lz_b, negb;
    logic a_top_a, a_vin_a, a_smp_a, a_hold_a, a_dec_a, b_top_a, b_smp_a, b_smx_a;
    logic b_hold_a, b_dec_a, idle_a, lz_a, valid;
    logic [8:0] code;

    real  inputs [$];
    int   fout;
    int   nread = 0;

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

    // The inputs, and the codes file opened for writing, before the clock's first edge.
    initial begin
        string fin, fcodes, line, rest;
        int fd, lineno, n;
        real v;
        if (!$value$plusargs("inputs=%s", fin))
            $fatal(1, "tolvern_model: plusarg +inputs= is missing");
        if (!$value$plusargs("codes=%s", fcodes))
            $fatal(1, "tolvern_model: plusarg +codes= is missing");
        fd = $fopen(fin, "r");
        if (fd == 0) $fatal(1, "tolvern_model: cannot read the inputs file %s", fin);
        lineno = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            if (line.len() > 0 && line[0] == "#") continue;     // a comment line
            n = $sscanf(line, "%f%s", v, rest);
            if (n == -1) continue;                               // a blank line
            if (n != 1 || v != v || v - v != 0.0)
                $fatal(1, "tolvern_model: %s line %0d is not a voltage: %s", fin, lineno, line);
            inputs.push_back(v);
        end
        $fclose(fd);
        if (inputs.size() == 0) $fatal(1, "tolvern_model: no input in %s", fin);
        fout = $fopen(fcodes, "w");
        if (fout == 0) $fatal(1, "tolvern_model: cannot write the codes file %s", fcodes);
    end

    // Stimulus: reset from the start to the middle of the first cycle's phase B (clk low),
    // then each input is applied in phase B of cycle 9 of the conversion before, when set A
    // and the comparators start tracking (a_vin_a rises); the first one already in reset.
    initial begin
        rst_n = 1'b0;
        #1;
        vin = inputs[0];
        #(1.25 * TCLK - 1.0) rst_n = 1'b1;
        for (int k = 1; k < inputs.size(); k++) begin
            @(posedge a_vin_a);
            vin = inputs[k];
        end
    end

    // Codes: read in cycle 0 while valid is high (the conversion before), in input order.
    always @(posedge clk) begin
        if (rst_n && valid) begin
            if ($isunknown(code))
                $fatal(1, "tolvern_model: code of conversion %0d is unknown: %b", nread, code);
            $fdisplay(fout, "%0d", code);
            nread++;
            if (nread == inputs.size()) begin
                $fclose(fout);
                $finish;
            end
        end
    end

    // A stuck sequencer must not run forever: eleven cycles a conversion is ample.
    initial begin
        #10;
        #((inputs.size() + 2) * 11 * TCLK);
        $fatal(1, "tolvern_model: %0d codes of %0d after %0d cycles", nread, inputs.size(),
               (inputs.size() + 2) * 11);
    end
endmodule
