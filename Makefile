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

.PHONY: all receiver test measure layout signoff pending stream readme plots layout-plot crossings clean

all: receiver

# typical receiver: transimpedance, link and noise
receiver: layout
	signoff sim $(CONFIG) ac --corner $(CORNER) --samples 0
	signoff sim $(CONFIG) link --corner $(CORNER)
	signoff sim $(CONFIG) noise --corner $(CORNER)

test: measure layout signoff pending

measure:
	$(TCLSH) tests/manchester.test

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# drawn core, built in build/layout so that no .mag lands in layout/
# Magic exits 0 after an error in its script, so the log and the GDS are
# checked as well as its status.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && { $(MAGIC) -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(CURDIR)/layout/arlight_core.tcl </dev/null >magic.log 2>&1; \
	  status=$$?; cat magic.log; \
	  [ $$status -eq 0 ] && ! grep -q '^Error' magic.log; }
	@test -s $(LAYOUT_GDS) || { echo "layout: Magic wrote no $(LAYOUT_GDS)" >&2; exit 1; }

# generated link stimulus
stream:
	$(TCLSH) scripts/link_stream.tcl benches/link_stream.inc

# results table from the last sign-off run
RUN ?= the last signoff run of signoff/arlight.toml
readme:
	$(TCLSH) scripts/results_table.tcl build/signoff/arlight/spec README.md '$(RUN)' \
	  signoff/arlight.limits.toml signoff/arlight.toml

# datasheet plots from the tt runs of the ac and link benches
plots: layout-plot
	signoff sim $(CONFIG) ac --corner tt --samples 0
	signoff sim $(CONFIG) link --corner tt
	gnuplot -e "ac='build/signoff/arlight.sim.ac/spec/ac'; \
	  link='build/signoff/arlight.sim.link/spec/link'; out='doc/plots'" scripts/plots.gp

# layout picture for the datasheet, outside CI
layout-plot: layout
	$(KLAYOUT) -zz -r scripts/layout_plot.py -rd gds=$(LAYOUT_GDS) \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/plots/layout.png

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

clean:
	rm -rf build
