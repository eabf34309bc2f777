# wuscl -- each target is a thin call to one entry script under bin/.
#   make setup all    install what is used, then cells char views block (the main job)
#   make setup test   the same plus drc lvs xor, then the tests (tests/run.tcl)
#   make allcorners   characterization at every corner of the spec
# Order matters: char reads the extraction of cells; views (Verilog specify)
# reads char's Liberty; block reads the LEF, CDL and Liberty.
# An entry script that does not exist yet makes its target fail, never pass.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TCLLIBPATH := $(CURDIR)/tcl
export OMP_NUM_THREADS := 1
export OMP_WAIT_POLICY := passive

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   = magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH   = tclsh
# every corner the spec names (spec corners all)
ALL_CORNERS = $(shell echo 'package require wuscl; puts [wuscl::spec corners all]' | $(TCLSH))

# $(call need,FILE): fail loudly when an entry script is missing
need = @test -f $(1) || { echo "make $@: $(1) does not exist yet" >&2; exit 1; }

STEPS = cells char views block drc lvs xor

.PHONY: all setup test $(STEPS) allcorners clean

all: cells char views block

setup:
	bash bin/setup.sh

cells:
	$(call need,bin/cells.tcl)
	$(MAGIC) bin/cells.tcl </dev/null

views:
	$(call need,bin/views.tcl)
	$(MAGIC) bin/views.tcl </dev/null

char:
	$(call need,bin/char.tcl)
	$(TCLSH) bin/char.tcl

allcorners:
	$(call need,bin/char.tcl)
	$(TCLSH) bin/char.tcl -corners "$(ALL_CORNERS)"

block:
	$(call need,bin/block.tcl)
	$(TCLSH) bin/block.tcl

drc:
	$(call need,bin/drc.tcl)
	$(TCLSH) bin/drc.tcl

lvs:
	$(call need,bin/lvs.tcl)
	$(TCLSH) bin/lvs.tcl

xor:
	$(call need,bin/kit_xor.tcl)
	$(TCLSH) bin/kit_xor.tcl

# Every step runs even when one fails (-k), so the tests report what each
# produced; the target fails if a step or a test failed.
test:
	@rc=0; $(MAKE) -k --no-print-directory $(STEPS) || rc=1; \
	$(TCLSH) tests/run.tcl || rc=1; exit $$rc

clean:
	rm -rf build
