# JulDelaySampler build and checks

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
CONFIG := signoff/delay_sampler.toml
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC_BATCH = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all tools slice test unit seq layout signoff bench summary job_minutes datasheet crossed seq_flow seq_supply model array clean

all: tools slice

tools:
	@for tool in ngspice iverilog vvp tclsh signoff magic; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

# The whole slice at the typical corner
slice: tools
	signoff sim $(CONFIG) steer --corner tt

# One bench at one corner while designing: make bench BENCH=timing CORNER=ss_cold
bench: tools
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Wake-up sequencer through the stock OpenROAD flow, timed at both corners
seq_flow:
	flow/seq_flow.sh build/flow

SEQUENCER_GDS := build/flow/orfs/results/sky130hd/sequencer/base/6_final.gds
PYTHON_EXE ?= python3

# The flow's own make is kept off this make's job server, which breaks its order under -j.
$(SEQUENCER_GDS): rtl/sequencer.sv $(filter-out flow/seq_extract.tcl,$(wildcard flow/*.sh flow/*.tcl flow/sequencer/*))
	env -u MAKEFLAGS -u MFLAGS flow/seq_flow.sh build/flow

doc/sequencer_layout.png: $(SEQUENCER_GDS) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@ 600 600

# vddd current of the routed sequencer, extracted by Magic with its wiring capacitance, at the
# specification's corners: make -j4 seq_supply
SEQUENCER_SPICE := build/flow/extract/sequencer.spice
SUPPLY_CORNERS := tt ss_cold ss_hot ff_hot

# Magic exits with 0 even when the script stops on an error, so the netlist itself is checked.
$(SEQUENCER_SPICE): $(SEQUENCER_GDS) flow/seq_extract.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	cd $(dir $@) && SEQUENCER_GDS=$(abspath $(SEQUENCER_GDS)) $(MAGIC_BATCH) $(abspath flow/seq_extract.tcl) \
		< /dev/null > extract.log 2>&1
	@grep -q '^.subckt sequencer ' $@ || { tail -20 $(dir $@)extract.log; echo "$@ was not written"; exit 1; }

seq_supply: $(addprefix seq_supply_,$(SUPPLY_CORNERS))

seq_supply_%: $(SEQUENCER_SPICE)
	signoff sim flow/seq_supply.toml seq_supply --corner $* --out build/seq_supply/$*

unit: tools
	tclsh tests/run.tcl

# Sequencer testbench around the model, and its reset test
seq: tools
	tclsh tests/seq/run_seq_test.tcl

# Drawn blocks, written by their Magic scripts into build/layout
layout: build/layout/sampler_array.gds

# Magic exits with 0 even when the script stops on an error, so the GDS itself is checked.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC_BATCH) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "$@ was not written"; exit 1; }

signoff: tools layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff

# README and datasheet results tables from the last signoff run of $(CONFIG) and of the drawn block's configuration.
# SCHEMATIC_BUILD and SCHEMATIC_COMMIT name an earlier run on schematic netlists for the columns beside it.
DRAWN_CONFIG := signoff/sampler_array.toml
summary:
	tclsh scripts/results_summary.tcl -config $(CONFIG) -build build/signoff/$(basename $(notdir $(CONFIG))) \
		-pending signoff/pending -margins signoff/margins -readme README.md -commit $$(git rev-parse --short HEAD) \
		-drawn-config $(DRAWN_CONFIG) -drawn-build build/signoff/$(basename $(notdir $(DRAWN_CONFIG))) \
		$(if $(SCHEMATIC_BUILD),-schematic $(SCHEMATIC_BUILD) -schematic-commit $(SCHEMATIC_COMMIT))
	tclsh scripts/results_summary.tcl -config $(CONFIG) -build build/signoff/$(basename $(notdir $(CONFIG))) \
		-pending signoff/pending -margins signoff/margins -readme doc/datasheet.md -commit $$(git rev-parse --short HEAD) \
		-drawn-config $(DRAWN_CONFIG) -drawn-build build/signoff/$(basename $(notdir $(DRAWN_CONFIG)))

# Loaded job-minutes per bench and corner of the last signoff run of $(CONFIG), for the README
job_minutes:
	tclsh scripts/job_minutes.tcl build/signoff/$(basename $(notdir $(CONFIG)))/spec

# Datasheet plots from the last signoff run of $(CONFIG); needs gnuplot
datasheet:
	tclsh scripts/datasheet_plots.tcl -build build/signoff/$(basename $(notdir $(CONFIG))) -data build/datasheet \
		-output doc -commit $$(git rev-parse --short HEAD)

# Block benches at the crossed corners, two runs at a time, reported in doc/crossed_corners.md
crossed: tools
	signoff validate crossed/crossed_corners.toml
	tclsh scripts/crossed_corners.tcl run -runs build/crossed
	tclsh scripts/crossed_corners.tcl report -runs build/crossed -output doc/crossed_corners.md \
		-commit $$(git rev-parse --short HEAD)

# Slice model with the committed tt parameters, found as model_params.svh through -I build/model
MODEL_SOURCES := model/delay_slice_model.sv model/slice_branch.sv model/summing_amp_model.sv

build/model/model_params.svh: model/params_tt.svh
	@mkdir -p build/model
	cp $< $@

model: build/model/model_params.svh
	iverilog -g2012 -I build/model -o build/model/combine.vvp model/combine_tb.sv $(MODEL_SOURCES)
	cd build/model && for run in "both 1 1" "alone_a 1 0" "alone_b 0 1"; do \
		set -- $$run; vvp -n combine.vvp +on_a=$$2 +on_b=$$3 +output=$$1.txt > /dev/null || exit 1; \
	done
	tclsh measure/post.tcl combine build/model

# Eight-element array on four slice models, angle sweep at each offset: make -j3 array
ARRAY_OFFSETS := 1 10 20 30 40 50
ARRAY_STEP_DEG ?= 2

build/array/array.vvp: model/array_tb.sv $(MODEL_SOURCES) build/model/model_params.svh
	@mkdir -p build/array
	iverilog -g2012 -I build/model -o $@ model/array_tb.sv $(MODEL_SOURCES)

# The 1 MHz sweep fits half a period to keep the run short
build/array/pattern_1MHz.txt: build/array/array.vvp
	vvp -n $< +offset_hz=1e6 +step_deg=$(ARRAY_STEP_DEG) +window_ns=500 +output=$@ > /dev/null

build/array/pattern_%MHz.txt: build/array/array.vvp
	vvp -n $< +offset_hz=$*e6 +step_deg=$(ARRAY_STEP_DEG) +window_ns=100 +output=$@ > /dev/null

array: $(foreach offset,$(ARRAY_OFFSETS),build/array/pattern_$(offset)MHz.txt)
	tclsh measure/array_pattern.tcl build/array $(ARRAY_OFFSETS) | tee build/array/beam.txt
	gnuplot model/beam_pattern.gp

clean:
	rm -rf build
