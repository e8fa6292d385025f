# ----------------------------------------------------------------------
# Makefile  arlight receiver simulation and sign-off
# ----------------------------------------------------------------------

CONFIG  := signoff/arlight.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
TCLSH   ?= tclsh

.PHONY: all receiver test measure signoff pending stream readme plots crossings clean

all: receiver

# typical receiver: transimpedance, link and noise
receiver:
	signoff sim $(CONFIG) ac --corner $(CORNER)
	signoff sim $(CONFIG) link --corner $(CORNER)
	signoff sim $(CONFIG) noise --corner $(CORNER)

test: measure signoff pending

measure:
	$(TCLSH) tests/manchester.test

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# generated link stimulus
stream:
	$(TCLSH) scripts/link_stream.tcl benches/link_stream.inc

# results table from the last sign-off run
RUN ?= the last signoff run of signoff/arlight.toml
readme:
	$(TCLSH) scripts/results_table.tcl build/signoff/arlight/spec README.md '$(RUN)' \
	  signoff/arlight.limits.toml signoff/arlight.toml

# datasheet plots from the tt runs of the ac and link benches
plots:
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) link --corner tt
	gnuplot -e "ac='build/signoff/arlight.sim.ac/spec/ac'; \
	  link='build/signoff/arlight.sim.link/spec/link'; out='doc/plots'" scripts/plots.gp

# crossings outside the sign-off corners, recorded in doc/crossings.md
CROSSINGS := sweeps/crossings.toml
CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,ss_hot_low_rc,ss_cold_low_rc,ff_cold_high_rc,ff_hot_high_rc
crossings:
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
