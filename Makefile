# ----------------------------------------------------------------------
# Makefile  arlight receiver simulation and sign-off
# ----------------------------------------------------------------------

CONFIG  := signoff/arlight.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
TCLSH   ?= tclsh

.PHONY: all receiver test measure signoff pending stream readme clean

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
	$(TCLSH) scripts/results_table.tcl build/signoff/arlight/spec README.md "$(RUN)" \
	  signoff/arlight.limits.toml signoff/arlight.toml

clean:
	rm -rf build
