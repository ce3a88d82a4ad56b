PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

BUILD := build
SEQ_SOURCES := rtl/gulvo_seq.sv
TRIM_SOURCES := rtl/gulvo_trim.sv
# the logic top holds the sequencer and the trim decoder; the flow and the reset test take it whole
LOGIC_SOURCES := $(SEQ_SOURCES) $(TRIM_SOURCES) rtl/gulvo_logic.sv
COSIM_LIB := $(BUILD)/cosim/gulvo_seq_cosim.so
COSIM_TRIM_LIB := $(BUILD)/cosim_trim/gulvo_trim_cosim.so
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/gulvo_logic/base
FLOW_SOURCES := flow/run.sh flow/config.mk flow/gulvo_logic.sdc flow/make_tracks.tcl flow/fastroute.tcl \
	flow/corner_report.tcl flow/report.py
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

LAYOUT := $(BUILD)/layout/gulvo_core.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

BUILD_TARGETS := $(COSIM_LIB) $(COSIM_TRIM_LIB) $(BUILD)/divider.checked $(LAYOUT)

.PHONY: main all cosim layout logic logic-reset logic-bench logic-trim logic-gates flow flow-plot unit signoff test plots crossings clean model-maps boost-rest

main: all
	signoff sim signoff/gulvo.toml function --corner tt
	signoff sim signoff/gulvo.toml selftest --corner tt

all: $(BUILD_TARGETS)

cosim: $(COSIM_LIB) $(COSIM_TRIM_LIB)

layout: $(LAYOUT)

# Magic saves its cells in the working folder, so it runs in the build folder; a Tcl error in batch
# mode does not set Magic's exit code, so the script's last line writes the GDS and the rule checks for it.
$(LAYOUT): layout/gulvo_core.tcl layout/fix_gds.py
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/gulvo_core.tcl > magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	@test -f $@ || { cat $(@D)/magic.log; echo "magic wrote no $@"; exit 1; }
	$(PYTHON) layout/fix_gds.py $@

# the divider netlist is generated; the committed copy must equal a fresh one
$(BUILD)/divider.checked: cells/gulvo_divider.py cells/gulvo_divider.spice
	mkdir -p $(@D)
	$(PYTHON) cells/gulvo_divider.py $(BUILD)/gulvo_divider.spice
	cmp $(BUILD)/gulvo_divider.spice cells/gulvo_divider.spice
	touch $@

# Every vlnggen library holds a model class of the same name (Vlng) and d_cosim opens them with
# RTLD_GLOBAL, so in a deck with two of them the second one's calls went to the first one's model. Each
# library is linked again from vlnggen's objects, as vlnggen links it, with -Bsymbolic, so that it calls
# its own model whichever is loaded first; readelf checks the flag.
COSIM_RELINK = cd $(@D) && $(CXX) --shared -Wl,-Bsymbolic $(addprefix $(1)_obj_dir/,verilator_shim.o verilated.o \
	verilated_threads.o Vlng__ALL.a) -pthread -lpthread -o $(1).so && readelf -d $(1).so | grep -q SYMBOLIC

# vlnggen names its library after the first .v file it is given, so the wrapper goes in
# through a .v link; it writes its objects into the working folder.
$(COSIM_LIB): $(SEQ_SOURCES) rtl/gulvo_seq_cosim.sv
	rm -rf $(@D)
	mkdir -p $(@D)
	ln -s ../../rtl/gulvo_seq_cosim.sv $(@D)/gulvo_seq_cosim.v
	cd $(@D) && $(NGSPICE) vlnggen -- --top-module gulvo_seq_cosim \
		$(addprefix ../../,$(SEQ_SOURCES)) gulvo_seq_cosim.v > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(@D)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }
	$(call COSIM_RELINK,gulvo_seq_cosim)

# the trim decoder's library, built the same way in a folder of its own
$(COSIM_TRIM_LIB): $(TRIM_SOURCES) rtl/gulvo_trim_cosim.sv
	rm -rf $(@D)
	mkdir -p $(@D)
	ln -s ../../rtl/gulvo_trim_cosim.sv $(@D)/gulvo_trim_cosim.v
	cd $(@D) && $(NGSPICE) vlnggen -- --top-module gulvo_trim_cosim \
		$(addprefix ../../,$(TRIM_SOURCES)) gulvo_trim_cosim.v > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(@D)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }
	$(call COSIM_RELINK,gulvo_trim_cosim)

logic: logic-reset logic-bench logic-trim

logic-reset: $(BUILD)/logic/reset_test.vvp
	$(VVP) -n $<

logic-bench: $(BUILD)/logic/seq_bench.vvp
	$(VVP) -n $<

logic-trim: $(BUILD)/logic/trim_bench.vvp
	$(VVP) -n $<

# each bench is its own only root, so the modules that it does not instantiate are not elaborated
$(BUILD)/logic/%.vvp: tests/logic/%.sv $(LOGIC_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $(LOGIC_SOURCES) $<

# the logic top through the stock ORFS flow, out of tree in build/flow; the flow bench runs the same script
flow:
	bash flow/run.sh

$(FLOW_RESULTS)/6_final.v: $(LOGIC_SOURCES) $(FLOW_SOURCES)
	bash flow/run.sh

# the routed logic top in doc/, committed with this generator
flow-plot: $(FLOW_RESULTS)/6_final.v
	$(PYTHON) scripts/plot_layout.py $(FLOW_RESULTS)/6_final.gds doc/flow_layout.png --width 500

# the three logic benches on the routed netlist with the kit's cell models, outside CI (doc/flow.md)
logic-gates: $(BUILD)/logic/reset_test_gates.vvp $(BUILD)/logic/seq_bench_gates.vvp $(BUILD)/logic/trim_bench_gates.vvp
	$(VVP) -n $(BUILD)/logic/reset_test_gates.vvp | tee $(BUILD)/logic/reset_test_gates.log
	$(VVP) -n $(BUILD)/logic/seq_bench_gates.vvp | tee $(BUILD)/logic/seq_bench_gates.log
	$(VVP) -n $(BUILD)/logic/trim_bench_gates.vvp | tee $(BUILD)/logic/trim_bench_gates.log
	grep -q '^unknown_outputs = 0$$' $(BUILD)/logic/reset_test_gates.log
	grep -q '^unfinished_runs = 0$$' $(BUILD)/logic/reset_test_gates.log
	grep -q '^failures = 0$$' $(BUILD)/logic/seq_bench_gates.log
	grep -q '^codes = 16$$' $(BUILD)/logic/trim_bench_gates.log
	grep -q '^failures = 0$$' $(BUILD)/logic/trim_bench_gates.log

# the wrapper stands in for gulvo_logic, gulvo_seq and gulvo_trim; the bench is the only root
$(BUILD)/logic/%_gates.vvp: tests/logic/%.sv tests/logic/gates_wrapper.sv $(BUILD)/logic/gulvo_logic_gates.v \
		$(BUILD)/logic/sg13g2_stdcell.v
	$(IVERILOG) -g2012 -s $* -o $@ $(CELL_VERILOG)/sg13g2_udp.v $(BUILD)/logic/sg13g2_stdcell.v \
		$(BUILD)/logic/gulvo_logic_gates.v tests/logic/gates_wrapper.sv $<

# the netlist's module is renamed so that the wrapper can take the bench's parameter
$(BUILD)/logic/gulvo_logic_gates.v: $(FLOW_RESULTS)/6_final.v
	mkdir -p $(@D)
	sed 's/^module gulvo_logic (/module gulvo_logic_gates (/' $< > $@
	grep -q '^module gulvo_logic_gates (' $@

# Icarus stops at the kit's ifnone edge-sensitive paths ("sorry: not supported"); every path in the file
# has zero delay, so a copy without them is compiled
$(BUILD)/logic/sg13g2_stdcell.v: $(CELL_VERILOG)/sg13g2_stdcell.v
	mkdir -p $(@D)
	awk '/^[ \t]*ifnone[ \t]*$$/ {getline; next} {print}' $< > $@

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the verdict is the last line of each
signoff: all
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

test: all unit signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)/cosim $(BUILD)/cosim_trim $(BUILD)/logic $(BUILD)/layout $(BUILD)/flow

# datasheet curves, committed with this generator
plots: all
	$(PYTHON) scripts/plot_datasheet.py
	$(PYTHON) scripts/plot_layout.py $(LAYOUT) doc/gulvo_core_layout.png

# each block's short bench at the corner crossings, outside CI (doc/crossings.md)
crossings: all
	signoff sim sweeps/crossings.toml ota sink window testmux regulation dropout stability \
		--corner slow_cold_high,fast_hot_low,slow_passives_fast,fast_passives_slow --samples 0 --out $(BUILD)/crossings

# the loop at rest with BOOST_EN high over mismatch, outside CI (doc/boost_rest.md): the rows phase_margin_mismatch
# and ring_rest with 100 samples at slow_cold, then the phase margin and the release comparator's trip point over
# 30 samples at every process corner at 0 and 100 C; each run's table is left in its folder's spec/table.md
BOOST_REST_CORNERS := tt,slow_cold,fast_hot,slow_hot,typical_cold,typical_hot,fast_cold
boost-rest: all
	signoff sim signoff/gulvo.toml stability ring --corner slow_cold --samples 100 --out $(BUILD)/boost_rest/slow_cold
	signoff sim sweeps/boost_rest.toml stability boost_trip --corner $(BOOST_REST_CORNERS) --samples 30 \
		--out $(BUILD)/boost_rest/corners

# the model's phase margin and crossover over load and C_PAR at each corner, outside CI (doc/model_maps.md)
MODEL_CORNERS := tt slow_cold fast_hot
model-maps: $(LAYOUT)
	@for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/gulvo.toml model --corner $$corner -j 2 --out $(BUILD)/model/run_$$corner || exit 1; \
		$(PYTHON) model/maps.py $(BUILD)/model/run_$$corner/spec/model/$$corner $$corner $(BUILD)/model || exit 1; \
	done
	$(PYTHON) scripts/plot_model_maps.py $(BUILD)/model doc/model_pm_map.png
