PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

BUILD := build
SEQ_SOURCES := rtl/gulvo_seq.sv
COSIM_LIB := $(BUILD)/cosim/gulvo_seq_cosim.so

BUILD_TARGETS := $(COSIM_LIB)

.PHONY: all cosim logic logic-reset logic-bench test clean

all: $(BUILD_TARGETS)

cosim: $(COSIM_LIB)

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

logic: logic-reset logic-bench

logic-reset: $(BUILD)/logic/reset_test.vvp
	$(VVP) -n $<

logic-bench: $(BUILD)/logic/seq_bench.vvp
	$(VVP) -n $<

$(BUILD)/logic/%.vvp: tests/logic/%.sv $(SEQ_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $(SEQ_SOURCES) $<

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)/cosim $(BUILD)/logic
