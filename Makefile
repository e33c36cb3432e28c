# ============================================================================
# Makefile    fuvote views, own tests and sign-off
# ============================================================================

CELLS    := fuv_inv_2 fuv_tap
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG   := signoff/fuvote.toml

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
VERILOG   := $(CELLS:%=build/verilog/%.v)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

export PDK_ROOT

.SECONDEXPANSION:

.PHONY: all views verilog extract check test signoff update clean

all: views verilog extract

# ----------------------------------------------------------------------------
# Layout views
# ----------------------------------------------------------------------------

views: $(GDS) $(LEF)

build/gds/%.gds build/lef/%.lef &: cells/$$*/$$*.mag tools/views.tcl
	@mkdir -p build/log
	FUVOTE_CELLS=$* $(MAGIC) tools/views.tcl > build/log/views_$*.log 2>&1 \
	    || (tail -20 build/log/views_$*.log; exit 1)

# ----------------------------------------------------------------------------
# Verilog models
# ----------------------------------------------------------------------------

verilog: $(VERILOG)

build/verilog/%.v: cells/$$*/$$*.card.tcl tools/verilog.tcl tools/card.tcl
	@mkdir -p build/verilog
	tclsh tools/verilog.tcl $< $@

# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
	signoff extract $(CONFIG) $(CELLS)

# ----------------------------------------------------------------------------
# Own tests and sign-off
# ----------------------------------------------------------------------------

check:
	tclsh tools/template_check.tcl $(foreach cell,$(CELLS),cells/$(cell)/$(cell).mag)
	tclsh tests/all.tcl

# Each stage prints its wall time for the CI log.
test:
	@for stage in all check signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

signoff:
	signoff run $(CONFIG)

# Copy rebuilt views over the committed ones after a deliberate change.
update: views verilog
	cp $(LEF) lef/
	cp $(VERILOG) verilog/

clean:
	rm -rf build
