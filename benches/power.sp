* Tolvern -- power: power of the whole converter from its 1.2 V supply while converting
*
* The macro tolvern_adc on transistors, its sequencer as kit standard cells (the gate-level
* view typed out from the Yosys netlist; make gl). It converts one DC input near mid-scale,
* code centre 300 (input 0.104 V differential).
* Figure: power_mw (row power), the average of v(VDD) x i(VDD) at the macro's VDD pin over
* one whole conversion; the bench's reference buffers (VREFP, VREFN) and clock source give
* their own currents and are left out. The blocks share the macro's VDD, and the macro has
* no pin or source of their own, so the deck gives the total alone.
* Also printed (benches/power_meas.ctl): pconv_mw_0, the conversion's code, the reference
* currents, the clock source's power, valid_errors, unread_values.
*
* Timing: the transient starts from the operating point with the supply, references and
* input on and RST_N low (the bias block's start-up is the startup bench's; the operating
* point converged by gmin stepping, with no transient fallback, at tt in the CI run of
* feccc78, and reset sets every latch of the sequencer); CLK is 2.5 MHz
* from 0.5 ns edges behind 50 ohm (phase A = CLK high, first rising edge at 200 ns). RST_N
* is released at 0.5 us and the rising CLK edge at 0.6 us starts cycle 0 of conversion 0.
* The window is conversion 0, 0.6 us to 4.6 us; VALID, read 0.3 us after its end with the
* code, shows that the sequencer counted its ten cycles.
* Run time: the sequencer's kit cells are four fifths of the macro's transistors (2994 of
* 3668), and their edges set most time steps; one conversion is what fits. reltol 1e-3, as
* in the converter decks: this deck at tt gave 0.254751 mW in 467 CPU-s (18,040 Newton
* iterations) against 0.254685 mW in 1075 CPU-s (41,709) with the configuration's 1e-4
* (doc/failures.md, power bench). A start from zero (uic) with the supply ramped stopped in
* the ramp at 1e-3.
* KLU: the solver with the fewest factorisation seconds on this matrix (same steps).
.option klu cshunt=1e-16 reltol=1e-3

.include spice/tolvern_adc.spice
.include build/netlist/tolvern_seq_gl.spice

.param lsb={1.2/512}
.param cin=300
.param vin={-0.6+(cin+0.5)*lsb}
.csparam vddc={vdd}
.csparam tp0=0.6e-6 tconv=4e-6 npw=1 tvalid=0.3e-6

* supply: 0.5 ohm and 1 nF of decoupling; Vipin reads the pin's current
Vdd vdd_s 0 dc {vdd}
Rdd vdd_s vdd 0.5
Cdd vdd 0 1n
Vipin vdd vdd_m 0

* references: a bench buffer of 10 ohm each, 0.9 V and 0.3 V
Vrp vrp_s 0 dc 0.9
Rrp vrp_s vrefp 10
Vrn vrn_s 0 dc 0.3
Rrn vrn_s vrefn 10

* input: differential about 0.6 V, each side behind 100 ohm
Vid vid 0 dc {vin}
Vicm vicm 0 dc 0.6
Bp vinp_s 0 v=v(vicm)+0.5*v(vid)
Bn vinn_s 0 v=v(vicm)-0.5*v(vid)
Rinp vinp_s vinp 100
Rinn vinn_s vinn 100

* clock and reset
Vclk clk_s 0 pulse(0 {vdd} 200n 0.5n 0.5n 199.5n 400n)
Rclk clk_s clk 50
Vrst rst_n 0 pwl(0 0 0.5u 0 0.501u {vdd})

Xadc vdd_m 0 vinp vinn vrefp vrefn clk rst_n
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 valid tolvern_adc
* output pins loaded as by a pad-less on-chip consumer
Cl8 code8 0 20f
Cl7 code7 0 20f
Cl6 code6 0 20f
Cl5 code5 0 20f
Cl4 code4 0 20f
Cl3 code3 0 20f
Cl2 code2 0 20f
Cl1 code1 0 20f
Cl0 code0 0 20f
Clv valid 0 20f

.control
set noaskquit
save vdd_m i(vipin) i(vrp) i(vrn) i(vclk) clk_s valid
+ code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 10n 4.95u
rusage all
.endc
.include benches/power_meas.ctl
.end
