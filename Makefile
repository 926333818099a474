# jurachirp: build, tests and the main runs

PDK_ROOT ?= /opt/pdk
CORNER ?= tt
JOBS ?= 2

BUILD := build
BIN := $(BUILD)/bin
CONFIG := signoff/jurachirp.toml
CELLS := bias_bm ldo vref vco outbuf cml23 tspc23 refbuf pfd cp_tdc prop_rc dac_r2r cp_cancel

vdd_tt := 1.2
temp_tt := 27
vdd_slow := 1.14
temp_slow := 125
vdd_fast := 1.26
temp_fast := -40

.PHONY: all cxx test rtl-lint logic-reset plot-tools loop osc loop-full loop-beh clean

all: cxx

$(BUILD)/cmake/CMakeCache.txt: CMakeLists.txt
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release

# one cmake build for every C++ target, so that make -j never runs two at once
cxx: $(BUILD)/cmake/CMakeCache.txt
	cmake --build $(BUILD)/cmake -j$(JOBS)

test: all rtl-lint
	ctest --test-dir $(BUILD)/cmake --output-on-failure

# every module must compile in Icarus and lint clean in Verilator under the top, and the loop runs'
# wrapper must compile around them
rtl-lint:
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $(BUILD)/rtl_lint.vvp rtl/*.sv
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module jc_logic rtl/*.sv
	iverilog -g2012 -Wall -s jc_logic_cosim -o $(BUILD)/cosim_lint.vvp rtl/*.sv benches/cosim/jc_logic_cosim.sv

# Reset test of the logic top: prints reset_unknowns and fails on any unknown output bit, or when
# the simulator does not run or prints no verdict.
logic-reset:
	mkdir -p $(BUILD)/logic_reset
	iverilog -g2012 -I tests/rtl -s jc_logic_reset_tb -o $(BUILD)/logic_reset/reset.vvp \
	    rtl/*.sv tests/rtl/jc_logic_reset_tb.sv
	vvp -n $(BUILD)/logic_reset/reset.vvp > $(BUILD)/logic_reset/reset.log
	grep '^reset_unknowns = ' $(BUILD)/logic_reset/reset.log
	grep -q '^PASS logic_reset' $(BUILD)/logic_reset/reset.log

plot-tools:
	@command -v gnuplot >/dev/null 2>&1 || { echo "make: installing gnuplot-nox for the plots"; \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends gnuplot-nox >/dev/null 2>&1 || \
	    { apt-get update -qq >/dev/null 2>&1 && DEBIAN_FRONTEND=noninteractive \
	      apt-get install -y -qq --no-install-recommends gnuplot-nox >/dev/null 2>&1; }; }
	@command -v gnuplot >/dev/null 2>&1 || { echo "make: gnuplot is missing and could not be installed" >&2; exit 1; }

# Closed loop at one corner, as sign-off runs it, then the lock-transient plot. The bench's progress
# is shown while sign-off runs it, and sign-off's own row lines follow. The target fails only when the
# bench gave no figures or the plot could not be made; rows not met are sign-off's to report.
LOOP_RUN := $(BUILD)/signoff/jurachirp.sim.loop/spec/loop/$(CORNER)

loop: all plot-tools
	@rm -f $(BUILD)/loop_sim.txt
	@signoff sim $(CONFIG) loop --corner $(CORNER) > $(BUILD)/loop_sim.txt 2>&1 & sim=$$!; \
	    sleep 2; tail -F -q -s 1 --pid=$$sim $(LOOP_RUN)/progress.txt 2>/dev/null; wait $$sim; \
	    echo "signoff sim exit status $$?" >> $(BUILD)/loop_sim.txt
	@cat $(BUILD)/loop_sim.txt
	@grep -q "^loop $(CORNER): [a-z_]*=" $(BUILD)/loop_sim.txt || { echo "make: the loop bench gave no figures" >&2; exit 1; }
	$(BIN)/jcbench plot-loop $(LOOP_RUN) doc/plots/lock_transient.png
	@echo "make: figures and rows above from signoff sim; signoff/pending lists what is not met yet"

osc: all plot-tools
	signoff sim $(CONFIG) osc --corner $(CORNER)
	$(BIN)/osc_plot $(BUILD)/signoff/jurachirp.sim.osc/spec/osc/$(CORNER)/osc_table.txt $(BUILD)/osc_tuning
	sed -i "s/^set title .*/set title 'oscillator tuning at $(CORNER): osc bench, schematic'/" $(BUILD)/osc_tuning.gp
	gnuplot $(BUILD)/osc_tuning.gp
	cp $(BUILD)/osc_tuning.png doc/plots/tuning_curves.png

# the whole transistor loop, too long for CI; its figures are recorded in doc/runs/
loop-full: all $(BUILD)/corners/$(CORNER).spice $(BUILD)/cells.spice
	mkdir -p $(BUILD)/runs/loop_full_$(CORNER)
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_VDD=$(vdd_$(CORNER)) SIGNOFF_TEMP=$(temp_$(CORNER)) \
	SIGNOFF_HEADER=$(abspath $(BUILD)/corners/$(CORNER).spice) \
	SIGNOFF_NETLIST=$(abspath $(BUILD)/cells.spice) \
	SIGNOFF_DIR=$(abspath $(BUILD)/runs/loop_full_$(CORNER)) \
	$(BIN)/jcbench full | tee doc/runs/loop_full_$(CORNER).txt

# the behavioural loop around the same logic, at tt
loop-beh: $(BUILD)/corners/tt.spice
	rm -rf $(BUILD)/runs/loop_beh && mkdir -p $(BUILD)/runs/loop_beh
	cd $(BUILD)/runs/loop_beh && iverilog -g2012 -s jc_logic_cosim -o jc_logic_cosim $(abspath rtl)/*.sv $(abspath benches/cosim/jc_logic_cosim.sv)
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $(BUILD)/runs/loop_beh/.spiceinit
	for model in mosvar psp103 psp103_nqs r3_cmc; do \
	    echo "osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$$model.osdi" >> $(BUILD)/runs/loop_beh/.spiceinit; done
	{ echo 'jurachirp behavioural loop at tt'; cat $(BUILD)/corners/tt.spice; \
	  sed -e '1d' -e 's#^.include beh/#.include $(abspath benches/beh)/#' benches/loop_beh.sp; } > $(BUILD)/runs/loop_beh/run.sp
	cd $(BUILD)/runs/loop_beh && ngspice -b run.sp | grep -E '^[a-z_]+ = '

$(BUILD)/corners/%.spice: benches/corners/%.spice.in
	mkdir -p $(dir $@)
	sed 's#@PDK_ROOT@#$(PDK_ROOT)#g' $< > $@

$(BUILD)/cells.spice: $(addprefix circuits/,$(addsuffix .spice,$(CELLS)))
	mkdir -p $(dir $@)
	cat $^ > $@

clean:
	rm -rf $(BUILD)
