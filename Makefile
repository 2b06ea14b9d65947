# mainarray-sram build, tests and sign-off

PYTHON ?= python3
BUILD := build
LIBRARY := $(BUILD)/verilator/sram_trim_cosim.so
VECTORS := $(BUILD)/vectors/function.vec $(BUILD)/vectors/checkerboard.vec $(BUILD)/vectors/read.vec
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup demo test signoff check clean

all: $(LIBRARY) netlist/sram_array.sp $(VECTORS)

setup:
	tools/setup

# d_cosim library of the calibration logic; vlnggen names it after the last .v file
$(LIBRARY): rtl/sram_trim.sv rtl/sram_trim_cosim.v
	rm -rf $(BUILD)/verilator
	mkdir -p $(BUILD)/verilator
	cd $(BUILD)/verilator && ngspice vlnggen ../../rtl/sram_trim.sv ../../rtl/sram_trim_cosim.v > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -f $@

netlist/sram_array.sp: netlist/gen_array.py netlist/sram_cell.sp
	$(PYTHON) netlist/gen_array.py

$(VECTORS) &: benches/make_vectors.py
	mkdir -p $(BUILD)
	$(PYTHON) benches/make_vectors.py function checkerboard read --out $(BUILD)/vectors

# a write and read-back of eight words at typical, printing what was read
demo: setup all
	signoff sim signoff/sram64x4.toml function --corner tt
	$(PYTHON) benches/measure.py words --waves $(BUILD)/signoff/sram64x4.sim.function/spec/function/tt/waves.txt \
		--expect $(BUILD)/vectors/function.expect --vdd 1.2

test: all
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: setup test signoff

clean:
	rm -rf $(BUILD)
