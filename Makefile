CONFIG := signoff/sram16x16.toml
PYTHON ?= python3
BENCHES := checkerboard read power sleep energy readyield
CORNER ?= tt

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

.PHONY: all benches fresh test checkerboard starts sim check crossings clean layout layout-png model model-defaults march model-pvt datasheet

all: benches

benches:
	$(PYTHON) tools/macro_bench.py --out benches

# generated decks must equal what the generator writes now
fresh:
	mkdir -p build/fresh
	$(PYTHON) tools/macro_bench.py --out build/fresh
	for bench in $(BENCHES); do cmp benches/$$bench.sp build/fresh/$$bench.sp || exit 1; done

test: fresh
	$(PYTHON) -m pytest -q tests

checkerboard:
	signoff sim $(CONFIG) checkerboard --corner tt
	$(PYTHON) tools/plot_checkerboard.py build/signoff/sram16x16.sim.checkerboard/spec/checkerboard/tt/waves.txt doc/checkerboard.png

# the drawn column and its sense amplifier, build/gds/column.gds and build/gds/sense_amp.gds
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/column.py --out build/gds

# picture of the drawn column for the documentation
layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd gds=build/gds/column.gds -rd png=doc/column.png -r layout/column_png.py

# the checkerboard at every corner from both initial contents of the array, its inverse (the
# committed deck) and the checkerboard itself; a run that fails is kept and the loop goes on,
# results in doc/notes/bench_start.md
STARTS_CORNERS := tt ss ff sf fs
STARTS_LOGS := $(foreach corner,$(STARTS_CORNERS),build/starts/inverse.$(corner).log build/starts/checkerboard.$(corner).log)

# make -j N starts runs N at a time
starts: layout
	rm -rf build/starts && mkdir -p build/starts
	$(PYTHON) tools/macro_bench.py --only checkerboard --start checkerboard --out build/starts
	$(MAKE) $(STARTS_LOGS)
	$(PYTHON) tools/starts_table.py build/starts $(STARTS_CORNERS)

build/starts/inverse.%.log:
	-signoff sim $(CONFIG) checkerboard --corner $* --out build/starts/inverse.$* > $@ 2>&1

build/starts/checkerboard.%.log:
	-signoff sim corners/starts.toml checkerboard_from_checkerboard --corner $* --out build/starts/checkerboard.$* > $@ 2>&1

# one bench at one corner, for example make sim BENCH=write CORNER=sf
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the tests, then signoff run on every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: test layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# each block's shortest bench at the crossings of the range that the locked corners leave out
# (corners/crossings.toml), nominal devices; a run that fails is kept and the loop goes on,
# results in doc/notes/crossings.md
CROSSING_BENCHES := write column decoder control header latch saoffset readstab wmargin
CROSSINGS := ss ff_low sf_hot fs_cold ff_cap_high ss_cap_low

crossings: layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim corners/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1 \
	    || echo "$$bench at $$corner failed, see build/crossings/$$bench.$$corner.log"; \
	done; done

# the model bench at every corner, each with its own folder
MODEL_CORNERS := tt ss ff sf fs

model: layout
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model/$$corner || exit 1; \
	done

# the model's tt defaults, from the model bench at tt
model-defaults: layout
	signoff sim $(CONFIG) model --corner tt --out build/model/defaults
	cp build/model/defaults/spec/model/tt/sram16x16_tt.svh model/sram16x16_tt.svh

# March C- on the model, solid and checkerboard backgrounds, results in doc/notes/model.md
march:
	mkdir -p build/model
	iverilog -g2012 -o build/model/march.vvp model/sram16x16.sv model/march_tb.sv
	vvp -n build/model/march.vvp | tee build/model/march.log

# read access of the model and the transistors over supply and temperature at tt, parameters from
# block runs at each point; table in doc/notes/model.md, plot in doc/model_tacc.png
model-pvt: layout
	signoff sim $(CONFIG) model --corner tt --at vdd=1.08,1.2,1.32 --at temp=-40,27,85 -j 2 --out build/model/pvt
	$(PYTHON) tools/model_pvt.py build/model/pvt doc/model_tacc.png

# electrical table and plots of doc/datasheet.md from the sign-off runs in build/signoff, for
# example make datasheet RUN="CI of commit c680abe"
datasheet:
	test -n "$(RUN)" || { echo "name the run: make datasheet RUN=..."; exit 1; }
	$(PYTHON) tools/datasheet_table.py --run "$(RUN)"
	for plot in read boost wmargin wake; do \
	  $(PYTHON) tools/datasheet_plots.py $$plot doc/$$plot.png --run "$(RUN)" || exit 1; done

clean:
	rm -rf build
