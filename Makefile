SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
.DELETE_ON_ERROR:
export TMPDIR := /tmp

LOGIC := build/logic
RTL := $(wildcard rtl/*.sv)
IVERILOG := iverilog -g2012 -Wall

.PHONY: all logic model logic-bench layout layout-png test unit rtl-test model-test logic-smoke sim check signoff \
	crossings convergence sweep flow

all: logic model

logic: $(LOGIC)/chain_logic.vvp

$(LOGIC)/chain_logic.vvp: $(RTL) benches/chain_logic.sv
	mkdir -p $(LOGIC)
	$(IVERILOG) -s chain_logic -o $@ $^

$(LOGIC)/sequencer_tb.vvp: $(RTL) tests/rtl/sequencer_tb.sv
	mkdir -p $(LOGIC)
	$(IVERILOG) -s sequencer_tb -o $@ $^

$(LOGIC)/calibration_tb.vvp: $(RTL) tests/rtl/calibration_tb.sv
	mkdir -p $(LOGIC)
	$(IVERILOG) -s calibration_tb -o $@ $^

# real-number model of the chain with the calibration logic, built by Verilator.
# -march=native is never given: gcc 12 miscompiles under it on some hosts
MODEL := build/model
MODEL_SOURCES := model/adc_model.sv model/model_top.sv rtl/pn_generator.sv rtl/calibration.sv \
	rtl/calibration_multiplier.sv
VERILATOR_FLAGS := --cc --exe --build -j 1 -Wall --top-module model_top -O3 \
	--x-assign fast --x-initial fast -CFLAGS -O2 -MAKEFLAGS OPT_FAST=-O2

model: $(MODEL)/model_top

$(MODEL)/model_top: $(MODEL_SOURCES) model/model_main.cpp
	rm -rf $(MODEL)/obj
	mkdir -p $(MODEL)
	verilator $(VERILATOR_FLAGS) -Mdir $(MODEL)/obj $(MODEL_SOURCES) model/model_main.cpp \
		-o $(CURDIR)/$@ > $(MODEL)/verilator.log 2>&1 || { tail -n 30 $(MODEL)/verilator.log; exit 1; }

# the logic bench's top around the model, once at the specified step and once
# with the step raised 2^LOGIC_BENCH_GAIN_LOG2 times for the slow loops
LOGIC_BENCH := build/logic_bench
LOGIC_BENCH_GAIN_LOG2 := 10
LOGIC_BENCH_SOURCES := model/adc_model.sv tests/logic/logic_bench_top.sv rtl/pn_generator.sv \
	rtl/calibration.sv rtl/calibration_multiplier.sv
LOGIC_BENCH_FLAGS := --cc --exe --build -j 1 -Wall --top-module logic_bench_top -O3 \
	--x-assign fast --x-initial fast -CFLAGS -O2 -MAKEFLAGS OPT_FAST=-O2

logic-bench: $(LOGIC_BENCH)/specified/logic_bench_top $(LOGIC_BENCH)/raised/logic_bench_top

$(LOGIC_BENCH)/specified/logic_bench_top: $(LOGIC_BENCH_SOURCES) tests/logic/logic_bench_main.cpp
	rm -rf $(@D)/obj
	mkdir -p $(@D)
	verilator $(LOGIC_BENCH_FLAGS) -Mdir $(@D)/obj $(LOGIC_BENCH_SOURCES) tests/logic/logic_bench_main.cpp \
		-o $(CURDIR)/$@ > $(@D)/verilator.log 2>&1 || { tail -n 30 $(@D)/verilator.log; exit 1; }

$(LOGIC_BENCH)/raised/logic_bench_top: $(LOGIC_BENCH_SOURCES) tests/logic/logic_bench_main.cpp Makefile
	rm -rf $(@D)/obj
	mkdir -p $(@D)
	verilator $(LOGIC_BENCH_FLAGS) -GMU_GAIN_LOG2=$(LOGIC_BENCH_GAIN_LOG2) -Mdir $(@D)/obj \
		$(LOGIC_BENCH_SOURCES) tests/logic/logic_bench_main.cpp \
		-o $(CURDIR)/$@ > $(@D)/verilator.log 2>&1 || { tail -n 30 $(@D)/verilator.log; exit 1; }

# drawn residue amplifier; the GDS stays under build/
LAYOUT := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT)/residue_amp.gds

$(LAYOUT)/residue_amp.gds: layout/residue_amp.tcl
	mkdir -p $(LAYOUT)
	LAYOUT_OUT=$(LAYOUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/residue_amp.tcl \
		> $(LAYOUT)/magic.log 2>&1 || { tail -n 30 $(LAYOUT)/magic.log; exit 1; }
	test -s $@ || { tail -n 30 $(LAYOUT)/magic.log; exit 1; }

# picture for the notes, committed as doc/residue_amp_layout.png
layout-png: $(LAYOUT)/residue_amp.gds
	$(PYTHON_EXE) layout/residue_amp_png.py $< doc/residue_amp_layout.png

test: unit rtl-test model-test logic-smoke

unit:
	tclsh tests/run.tcl

# the calibration testbench takes about a minute
rtl-test: $(LOGIC)/sequencer_tb.vvp $(LOGIC)/calibration_tb.vvp
	vvp -n $(LOGIC)/sequencer_tb.vvp | tee $(LOGIC)/sequencer_tb.log
	grep -qx PASS $(LOGIC)/sequencer_tb.log
	vvp -n $(LOGIC)/calibration_tb.vvp | tee $(LOGIC)/calibration_tb.log
	grep -qx PASS $(LOGIC)/calibration_tb.log

# the analog model alone in Icarus, on matched quiet parameters
$(LOGIC)/adc_model_tb.vvp: model/adc_model.sv tests/model/adc_model_tb.sv
	mkdir -p $(LOGIC)
	$(IVERILOG) -s adc_model_tb -o $@ $^

model-test: $(LOGIC)/adc_model_tb.vvp
	vvp -n $< +model_parameters=tests/cases/model_quiet.par | tee $(LOGIC)/adc_model_tb.log
	grep -qx PASS $(LOGIC)/adc_model_tb.log

# the deck reaches the compiled logic as ../chain_logic.vvp
logic-smoke: $(LOGIC)/chain_logic.vvp
	rm -rf $(LOGIC)/smoke
	mkdir -p $(LOGIC)/smoke
	cd $(LOGIC)/smoke && ngspice -b $(CURDIR)/tests/logic/chain_logic_smoke.sp > smoke.log 2>&1 \
		|| { tail -n 30 smoke.log; exit 1; }
	grep -x "edge_errors = 0" $(LOGIC)/smoke/smoke.log
	tclsh tests/logic/check_record.tcl $(LOGIC)/smoke/chain_record.txt

# stock OpenROAD flow on adc_digital into build/flow, by hand; CI runs it through signoff
flow:
	mkdir -p build
	tclsh flow/run.tcl | tee build/flow.log

# main job: the whole chain at the typical corner
sim: logic
	signoff sim signoff/pipeline_adc.toml chain --corner tt

# every configuration whole; the verdict is the last line of each run
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

signoff: logic model logic-bench layout
	cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config; done

check: test signoff

# short benches at the crossings of the specification's ranges, outside CI
CROSSING_CORNERS := ss_cold_high,ff_hot_low,ff_hot_high,ss_hot_passives_low,ff_cold_passives_high,ss_cold_passives_low
CROSSING_BENCHES := comparator_offset sub_adc_common_mode sar_decision sar_range kickback ra_memory \
	ra_gain ra_dc cmfb_loop bias_startup sub_dac_mismatch dac_stress

crossings:
	mkdir -p build
	signoff sim doc/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j 2 --out build/crossings | tee build/crossings.log

# long records of the model, outside CI; the record is written whether the runs
# pass or fail, with the command that made it
RECORDS := build/records
CONVERGENCE := signoff sim doc/records/records.toml model_convergence \
	--corner tt,ss_hot,ss_cold,ff_cold -j 2 --out $(RECORDS)/convergence
SWEEP := signoff sim doc/records/records.toml model_sweep --corner tt -j 1 --out $(RECORDS)/sweep

convergence: model layout
	mkdir -p $(RECORDS)
	status=0; $(CONVERGENCE) > $(RECORDS)/convergence.log 2>&1 || status=$$?; \
	tclsh doc/records/record.tcl convergence model_convergence $(RECORDS)/convergence $$status \
		"$(strip $(CONVERGENCE))" > doc/records/convergence.rst; \
	exit $$status

sweep: model layout
	mkdir -p $(RECORDS)
	status=0; $(SWEEP) > $(RECORDS)/sweep.log 2>&1 || status=$$?; \
	tclsh doc/records/record.tcl sweep model_sweep $(RECORDS)/sweep $$status \
		"$(strip $(SWEEP))" > doc/records/sweep.rst; \
	exit $$status
