# mainarray-sram build, tests and sign-off

PYTHON ?= python3
BUILD := build
LIBRARY := $(BUILD)/verilator/sram_trim_cosim.so
VECTORS := $(BUILD)/vectors/function.vec $(BUILD)/vectors/checkerboard.vec $(BUILD)/vectors/read.vec $(BUILD)/vectors/standby.vec $(BUILD)/vectors/standby_reset.vec
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

LAYOUT := $(BUILD)/gds/sram_array.gds
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all setup demo test signoff check layout layout-figures crossings standby-reset trim-table cell-sizing hold-figure datasheet-figures clean

all: $(LIBRARY) netlist/sram_array.sp netlist/sram_trim_logic.sp benches/leak.sp $(VECTORS) layout

setup:
	tools/setup

# d_cosim library of the calibration logic; vlnggen names it after the last .v file
$(LIBRARY): rtl/sram_trim.sv rtl/sram_trim_cosim.v
	rm -rf $(BUILD)/verilator
	mkdir -p $(BUILD)/verilator
	cd $(BUILD)/verilator && ngspice vlnggen ../../rtl/sram_trim.sv ../../rtl/sram_trim_cosim.v > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -f $@
	@# the output nodes of netlist/sram_trim_logic.sp rely on this port order
	grep -o 'out_[a-z]*' $(BUILD)/verilator/sram_trim_cosim_obj_dir/outputs.h | paste -sd ' ' | grep -qx 'out_high out_low' \
		|| { rm -f $@; echo "vlnggen joined the outputs of sram_trim_cosim in another order"; exit 1; }

netlist/sram_array.sp: netlist/gen_array.py netlist/sram_cell.sp
	$(PYTHON) netlist/gen_array.py

netlist/sram_trim_logic.sp: netlist/gen_trim_logic.py
	$(PYTHON) netlist/gen_trim_logic.py

benches/leak.sp: benches/gen_leak.py
	$(PYTHON) benches/gen_leak.py

# The drawn array, always redrawn (a few seconds), so that a patched script is never hidden by an older GDS.
layout: netlist/sram_array.sp
	mkdir -p $(dir $(LAYOUT))
	rm -f $(LAYOUT)
	klayout -zz -r layout/sram_array.py -rd output=$(LAYOUT) > $(BUILD)/gds/sram_array.log 2>&1 \
		|| { tail -20 $(BUILD)/gds/sram_array.log; exit 1; }
	test -s $(LAYOUT)

# the layout pictures of the datasheet
layout-figures: layout
	klayout -zz -r layout/plot_layout.py -rd gds=$(LAYOUT) -rd out=doc/figures

$(VECTORS) &: benches/make_vectors.py
	mkdir -p $(BUILD)
	$(PYTHON) benches/make_vectors.py function checkerboard read standby standby_reset --out $(BUILD)/vectors

# a write and read-back of eight words at typical, printing what was read
demo: setup all
	signoff sim signoff/sram64x4.toml function --corner tt
	$(PYTHON) benches/measure.py words --waves $(BUILD)/signoff/sram64x4.sim.function/spec/function/tt/waves.txt \
		--expect $(BUILD)/vectors/function.expect --vdd 1.2

test: all
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: all
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: setup test signoff

# crossings of the specification's ranges, outside CI; doc/notes/crossings.md records their figures
CROSSINGS := signoff/crossings/sram64x4_crossings.toml
crossings: all
	signoff sim $(CROSSINGS) read trim leak bias --corner ss_cold,ff_low_hot,ss_bcs,ff_wcs --samples 0 --out $(BUILD)/crossings/corners
	signoff sim $(CROSSINGS) offset --corner tt_low --samples 5 --at read_vdd=1.32 --out $(BUILD)/crossings/supply_up
	signoff sim $(CROSSINGS) offset --corner tt_high --samples 5 --at read_vdd=1.08 --out $(BUILD)/crossings/supply_down
	signoff sim signoff/sram64x4.toml mpfp --corner tt,sf,fs --at vdd=1.08 --at temp=105 --out $(BUILD)/crossings/hold_skew
	signoff sim signoff/sram64x4.toml mpfp --corner ss,ff --at vdd=1.08 --at temp=-20 --out $(BUILD)/crossings/hold_cold
	signoff sim signoff/sram64x4.toml mpfp --corner ff --at vdd=1.32 --at temp=105 --out $(BUILD)/crossings/hold_high

# trim reach and steps at both ends of the supply, five corners and four crossings, outside CI;
# the design note "The shared trim bias" records the table
TRIM_TABLE := $(BUILD)/trim_table
trim-table: all
	rm -rf $(TRIM_TABLE)
	for supply in 1.08 1.32; do \
		signoff sim signoff/sram64x4.toml trim --corner tt,ss,ff,sf,fs --at vdd=$$supply --at trim_passes=4 --out $(TRIM_TABLE)/corners_$$supply || exit 1; \
		signoff sim $(CROSSINGS) trim --corner ss_cold,ff_low_hot,ss_bcs,ff_wcs --at vdd=$$supply --at trim_passes=4 --out $(TRIM_TABLE)/crossings_$$supply || exit 1; \
	done
	$(PYTHON) tools/trim_table.py $(TRIM_TABLE) --corners tt,ss,ff,sf,fs,ss_cold,ff_low_hot,ss_bcs,ff_wcs

# RST_N pulled low during a power-down, outside CI, at the crossing where the trim bias wakes slowest
STANDBY_RESET_CORNER ?= ss_bcs
standby-reset: all
	signoff sim $(CROSSINGS) standby_reset --corner $(STANDBY_RESET_CORNER) --samples 0 --out $(BUILD)/crossings/standby_reset

# the calibration logic through the stock OpenROAD flow, its timing and its idle energy
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py --out $(BUILD)/flow

# coordinate ascent of the cell's paired widths at ss and ff, 1.08 V, 105 C; doc/hold-margin.md records its path
cell-sizing:
	$(PYTHON) model/mpfp.py size --out $(BUILD)/sizing

# the hold butterfly of the datasheet, from the mpfp run at ff of the last whole sign-off
HOLD_RUN := $(BUILD)/signoff/sram64x4/spec/mpfp/ff_hold_y_0.08_temp_105_vdd_1.08
hold-figure:
	$(PYTHON) model/plot_butterfly.py $(HOLD_RUN)/butterfly.txt --out doc/figures/hold_butterfly.png \
		--title "$${TITLE:?name the run that made $(HOLD_RUN)}"

# the datasheet's curves, from the folder of the last whole sign-off; sf had the model's largest error
RUN := $(BUILD)/signoff/sram64x4
MODEL_CORNER ?= sf
datasheet-figures:
	$(PYTHON) tools/plot_datasheet.py offsets --run $(RUN) --out doc/figures/offsets.png --title "$${TITLE:?name the run in $(RUN)}"
	$(PYTHON) tools/plot_datasheet.py corners --run $(RUN) --out doc/figures/read_corners.png --title "$$TITLE"
	$(PYTHON) tools/plot_datasheet.py model --run $(RUN) --corner $(MODEL_CORNER) --out doc/figures/model_read.png \
		--title "$$TITLE, $(MODEL_CORNER)"

clean:
	rm -rf $(BUILD)
