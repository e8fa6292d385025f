# ----------------------------------------------------------------------
# Makefile  arlight receiver simulation and sign-off
# ----------------------------------------------------------------------

CONFIG  := signoff/arlight.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
TCLSH   ?= tclsh
MAGIC   ?= magic
KLAYOUT ?= klayout

PDK_ROOT   ?= /opt/pdk
LAYOUT_GDS := build/layout/arlight_core.gds

.PHONY: all receiver test measure model-test layout signoff $(SIGNOFF_RUNS) pending stream readme datasheet plots layout-plot crossings eye overload clean

all: receiver

# typical receiver: transimpedance, link and noise
receiver: layout
	signoff sim $(CONFIG) ac --corner $(CORNER) --samples 0
	signoff sim $(CONFIG) link --corner $(CORNER)
	signoff sim $(CONFIG) noise --corner $(CORNER)

# The tests, the layout and each configuration's sign-off run side by side,
# each target's output kept together, and the pending list comes last.
test:
	$(MAKE) --no-print-directory -j --output-sync=target measure model-test signoff
	$(MAKE) --no-print-directory pending

measure:
	$(TCLSH) tests/manchester.test

# model against known answers, and the model bench's fits
model-test:
	$(TCLSH) tests/model.test

SIGNOFF_RUNS := $(addprefix signoff-,$(basename $(notdir $(CONFIGS))))

signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: layout
	@echo "signoff run signoff/$*.toml"
	signoff run signoff/$*.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# drawn blocks, then the tops that place them, built in build/layout so
# that no .mag lands in layout/. Magic exits 0 after an error in its
# script, so each log and GDS is checked as well as its status.
BLOCKS     := arlight_core $(basename $(notdir $(filter-out layout/arlight_core.tcl layout/arlight.tcl layout/arlight_diff.tcl,$(wildcard layout/*.tcl))))
TOPS       := $(basename $(notdir $(wildcard layout/arlight.tcl layout/arlight_diff.tcl)))
MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf build/layout
	mkdir -p build/layout
	@for cell in $(BLOCKS) $(TOPS); do \
	  echo "layout: $$cell"; \
	  ( cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	      $(CURDIR)/layout/$$cell.tcl </dev/null >$$cell.log 2>&1 ); \
	  status=$$?; cat build/layout/$$cell.log; \
	  [ $$status -eq 0 ] || { echo "layout: Magic failed on $$cell" >&2; exit 1; }; \
	  ! grep -q '^Error' build/layout/$$cell.log || { echo "layout: errors in $$cell" >&2; exit 1; }; \
	  test -s build/layout/$$cell.gds || { echo "layout: Magic wrote no build/layout/$$cell.gds" >&2; exit 1; }; \
	done

# generated link stimulus
stream:
	$(TCLSH) benches/link_stream.tcl benches/link_stream.inc

# results table from the last sign-off run
RUN ?= the last signoff run of signoff/arlight.toml
readme:
	$(TCLSH) doc/results_table.tcl build/signoff/arlight/spec README.md '$(RUN)' \
	  signoff/arlight.limits.toml signoff/arlight.toml

# electrical characteristics of the datasheet from the last sign-off run
datasheet:
	$(TCLSH) doc/datasheet_table.tcl build/signoff/arlight/spec/values.csv doc/datasheet.md '$(RUN)'

# datasheet plots from fresh runs
# The commit label is read without git describe --dirty, which rewrites the
# index. signoff sim exits 1 when a figure misses its row, as the high range's
# ripple does below the row's own 5 uA, so ripple lets status 1 through. The
# folders are removed first and plots.gp stops on any run that left no data.
# read once, before the targets rewrite tracked plots
ifndef PLOTS_COMMIT
PLOTS_COMMIT := $(shell git rev-parse --short HEAD)$(shell git diff-index --quiet HEAD -- || echo -dirty)
endif
PLOTS_SIM    := build/signoff/arlight.sim
PLOTS_JOBS   ?= 2

plots: layout-plot
	rm -rf $(addprefix $(PLOTS_SIM).,ac noise ripple step link powerup)
	signoff sim $(CONFIG) ac     -j $(PLOTS_JOBS) --corner tt,ss_hot,ff_cold --samples 0 --at iamb=0
	signoff sim $(CONFIG) noise  -j $(PLOTS_JOBS) --corner tt --samples 0 --at iamb=0,1u,2u,5u,10u,20u,50u
	signoff sim $(CONFIG) ripple -j $(PLOTS_JOBS) --corner tt,ss_hot --samples 0 --at iamb=1u,2u,5u,10u,20u,50u \
	  || [ $$? -eq 1 ]
	signoff sim $(CONFIG) step   -j $(PLOTS_JOBS) --corner tt --samples 0
	signoff sim $(CONFIG) link   -j $(PLOTS_JOBS) --corner tt
	signoff sim $(CONFIG) powerup -j $(PLOTS_JOBS) --corner tt
	gnuplot -e "sim='$(PLOTS_SIM)'; out='doc/plots'; commit='$(PLOTS_COMMIT)'" doc/plots.gp

# layout pictures for the datasheet, outside CI
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
layout-plot: layout
	$(KLAYOUT) -zz -r doc/layout_plot.py -rd gds=$(LAYOUT_GDS) \
	  -rd lyp=$(LYP) -rd png=doc/plots/layout.png \
	  -rd label='arlight_core, drawn layout from make layout of commit $(PLOTS_COMMIT)'
	$(KLAYOUT) -zz -r doc/layout_plot.py -rd gds=build/layout/arlight.gds \
	  -rd lyp=$(LYP) -rd png=doc/plots/layout_arlight.png \
	  -rd label='arlight, assembled top from make layout of commit $(PLOTS_COMMIT)'

# crossings outside the sign-off corners, recorded in doc/crossings.md
CROSSINGS := sweeps/crossings.toml
CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,ss_hot_low_rc,ss_cold_low_rc,ff_cold_high_rc,ff_hot_high_rc
crossings: layout
	mkdir -p build
	{ signoff sim $(CROSSINGS) ac      --corner $(CROSSING_CORNERS) --at iamb=0,50u; \
	  signoff sim $(CROSSINGS) step    --corner $(CROSSING_CORNERS) --at iamb=0,50u; \
	  signoff sim $(CROSSINGS) loop    --corner $(CROSSING_CORNERS) --at iamb=5u,50u; \
	  signoff sim $(CROSSINGS) ripple  --corner $(CROSSING_CORNERS) --at iamb=5u,50u; \
	  signoff sim $(CROSSINGS) dc      --corner $(CROSSING_CORNERS) --at iamb=0,50u; \
	  signoff sim $(CROSSINGS) leak    --corner $(CROSSING_CORNERS); \
	  signoff sim $(CROSSINGS) noise   --corner $(CROSSING_CORNERS) --at iamb=50u; \
	  signoff sim $(CROSSINGS) thd     --corner $(CROSSING_CORNERS); \
	  signoff sim $(CROSSINGS) powerup --corner $(CROSSING_CORNERS); \
	  signoff sim $(CROSSINGS) link    --corner $(CROSSING_CORNERS) --at iamb=0,50u; \
	} 2>&1 | tee build/crossings.log

# ----------------------------------------------------------------------
# model eye
# ----------------------------------------------------------------------
# PRBS-15 Manchester through the model in both ranges, recorded in
# doc/eye.md and doc/plots/eye.png. The ambient flickers at 120 Hz over the
# whole specified 0 to 50 uA (25 uA mean, full depth). That is the steepest
# flicker the loop can meet within the specification, and at its dark end
# the sink carries only the signal's mean, where its gm is lowest.
# The parameter file is copied out at once because any later model run
# empties the signoff folder. The label is read before the run changes
# tracked files, so that it names the code that ran.
EYE_CORNER  ?= tt
EYE_AMBIENT ?= 25e-6
EYE_DEPTH   ?= 1.0
EYE_DIR     := build/eye
EYE_PARAMS  := build/signoff/arlight.sim.model/spec/model/$(EYE_CORNER)/model.par
EYE_COMMIT  ?= $(shell git rev-parse --short HEAD)$(shell git diff-index --quiet HEAD -- || echo -dirty)
EYE_VVP     := vvp -n $(EYE_DIR)/eye.vvp +params=$(EYE_DIR)/model.par +iamb=$(EYE_AMBIENT) +depth=$(EYE_DEPTH)

eye: layout
	rm -rf $(EYE_DIR) $(dir $(EYE_PARAMS))
	mkdir -p $(EYE_DIR)
	echo '$(EYE_COMMIT)' >$(EYE_DIR)/commit
	signoff sim $(CONFIG) model --corner $(EYE_CORNER)
	cp $(EYE_PARAMS) $(EYE_DIR)/model.par
	iverilog -g2012 -o $(EYE_DIR)/eye.vvp model/arlight_model.sv model/arlight_eye_tb.sv
	$(EYE_VVP) +range=high +result=$(EYE_DIR)/high.txt +eye=$(EYE_DIR)/high_eye.txt \
	  >$(EYE_DIR)/high.log 2>&1 & high=$$!; \
	$(EYE_VVP) +range=low +result=$(EYE_DIR)/low.txt +eye=$(EYE_DIR)/low_eye.txt \
	  >$(EYE_DIR)/low.log 2>&1; low=$$?; \
	wait $$high; high=$$?; \
	cat $(EYE_DIR)/high.log $(EYE_DIR)/low.log; \
	[ $$high -eq 0 ] && [ $$low -eq 0 ]
	$(TCLSH) doc/eye_table.tcl doc/eye.md $(EYE_CORNER) "make eye, commit $$(cat $(EYE_DIR)/commit)" \
	  $(EYE_DIR)/high.txt $(EYE_DIR)/low.txt
	gnuplot -e "eye='$(EYE_DIR)'; out='doc/plots/eye.png'; corner='$(EYE_CORNER)'; commit='$$(cat $(EYE_DIR)/commit)'" \
	  doc/eye.gp
	@test $$(stat -c %s doc/plots/eye.png) -lt 153600 || { echo "eye: doc/plots/eye.png is over 150 kB" >&2; exit 1; }

# ambient past the sink's range: OUT against ambient, and recovery after an
# overload, at the receiver's sign-off corners; recorded in the datasheet
OVERLOAD := sweeps/overload.toml
overload: layout
	mkdir -p build
	{ signoff sim $(OVERLOAD) dc --corner tt,ss_hot,ss_cold,ff_cold --samples 0 \
	    --at iamb=100u,110u,120u,130u,140u,150u,160u,180u,200u,300u,350u,400u,450u,500u,700u; \
	  signoff sim $(OVERLOAD) overload --corner tt,ss_hot,ss_cold,ff_cold; \
	} 2>&1 | tee build/overload.log

clean:
	rm -rf build
