# Tolvern: build every view, convert ten DC inputs at typical (make), test (make test).
# Needs: xschem, ngspice 45 with d_cosim, Icarus Verilog, tclsh with tcllib, the IHP SG13G2
# kit under PDK_ROOT, and the sign-off tool `signoff`.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
NET := build/netlist
LEAVES := ota cap_array mdac_sw comparator bias cmref clkgen swdrv
GENERATED := xschem/cap_array.sch xschem/mdac_sw.sch xschem/swdrv.sch

.PHONY: all views netlists rtl gl gl_check convert test tests signoff crossings mismatch clean
all: views convert

views: netlists rtl gl

netlists: $(addprefix $(NET)/,$(addsuffix .spice,$(LEAVES))) $(NET)/mdac_core.spice

# the three regular schematics are typed out from their tables
$(GENERATED) &: xschem/typeout.tcl
	tclsh xschem/typeout.tcl xschem

$(NET)/%.spice: xschem/%.sch
	@mkdir -p $(NET) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(NET)) $< > $(NET)/$*.log 2>&1 || (cat $(NET)/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "no .subckt $* in $@"; exit 1)

# the drawn block's schematic netlist: its three leaves and the hand-written level above
$(NET)/mdac_core.spice: $(NET)/ota.spice $(NET)/cap_array.spice $(NET)/mdac_sw.spice spice/mdac_core.spice
	cat $^ > $@

rtl: build/rtl/tolvern_seq.vvp

build/rtl/tolvern_seq.vvp: rtl/tolvern_seq.sv rtl/tolvern_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/tolvern_seq_cosim.sv rtl/tolvern_seq.sv

# the sequencer on kit cells: mapped by Yosys (typical Liberty), typed out as SPICE for the
# benches that run the whole converter on transistors (power)
KITV := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
gl: $(NET)/tolvern_seq_gl.spice

build/rtl/tolvern_seq_gl.v: rtl/tolvern_seq.sv rtl/synth.tcl
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -c rtl/synth.tcl > /dev/null || (tail -20 build/rtl/synth.log; exit 1)

$(NET)/tolvern_seq_gl.spice: build/rtl/tolvern_seq_gl.v rtl/gl2spice.tcl
	@mkdir -p $(NET)
	tclsh rtl/gl2spice.tcl $< $@

# equivalence of the gate-level netlist with the RTL in Icarus; the kit's cell models carry
# specify blocks that Icarus does not take (-gno-specify: zero-delay cells)
build/rtl/gl_check.vvp: benches/gl_check.sv rtl/tolvern_seq.sv build/rtl/tolvern_seq_gl.v
	iverilog -g2012 -gno-specify -o $@ $^ $(KITV)/sg13g2_stdcell.v $(KITV)/sg13g2_udp.v \
	  > build/rtl/gl_check.log 2>&1 || (grep -v 'sorry: ifnone' build/rtl/gl_check.log; exit 1)

gl_check: build/rtl/gl_check.vvp
	vvp -n $<

# the tests of the project's measurement code, the gate-level check of the sequencer, and
# signoff run on every configuration in signoff/ (all cores; SIGNOFF OPEN exits 0)
test: views gl_check tests signoff

tests:
	tclsh tests/all.tcl

# the cores this process may use; nproc alone would follow OMP_NUM_THREADS (set to 1 for
# ngspice's OpenMP in many set-ups) and run the benches one at a time
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
signoff: views
	@for c in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$c"; signoff run -j $(JOBS) $$c || exit 1; done

# the converter at typical on transistors: ten DC inputs, input, code and ideal code
convert: views
	signoff sim signoff/adc.toml dc_codes --corner tt
	@grep '^conversion ' build/signoff/adc.sim.dc_codes/spec/dc_codes/tt/run.log

# Outside CI (Tolvern specification, section Verification requirements): each block's shortest
# bench at the crossings of benches/crossings.toml, and the MDAC gain and the comparator levels
# over 20 mismatch samples at typical (signoff's fixed seeds). Results: doc/crossings.md.
# Each run is one bench at one corner; XJOBS of them at once.
XJOBS ?= 2
XOUT ?= build/crossings
CROSSINGS := slow_cold,fast_hot_low,tt_pass_wcs,tt_pass_bcs
crossings: views
	signoff sim benches/crossings.toml ota_gain mdac_gain loop comparator_levels startup convert2 \
	  --corner $(CROSSINGS) -j $(XJOBS) --out $(XOUT)/all
	signoff sim benches/crossings.toml ota_gain mdac_gain loop --corner slow_hot_low -j $(XJOBS) \
	  --out $(XOUT)/slow_hot_low

mismatch: views
	signoff sim signoff/adc.toml mdac_gain comparator_levels --corner tt --samples 20 -j $(XJOBS) \
	  --out $(XOUT)/mismatch

clean:
	rm -rf build
