# ============================================================================
# Makefile    fuvote views, own tests and sign-off
# ============================================================================

CELLS    := fuv_inv_2 fuv_tap fuv_maj3_1 fuv_tfilt_1 fuv_dfrbp_1 fuv_dmaj3_1 fuv_fill
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG   := signoff/fuvote.toml
LIMITS   := signoff/fuvote.limits.toml
CORNERS  := tt ss
JOBS     ?=
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
KIT_LEF  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
KIT_tt   := $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_ss   := $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
KIT_VERILOG := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/, \
                 sg13g2_udp.v sg13g2_stdcell.v)
PEERS    := sg13g2_inv_1 sg13g2_inv_2 sg13g2_and2_1 sg13g2_or2_1 sg13g2_a21o_1 \
            sg13g2_dfrbp_1

GDS        := $(CELLS:%=build/gds/%.gds)
LEF        := $(CELLS:%=build/lef/%.lef)
VERILOG    := $(CELLS:%=build/verilog/%.v)
EXTRACTED  := $(CELLS:%=build/extracted/%.spice)
PEER_SPICE := $(PEERS:%=build/extracted/%.spice)
LIBERTY    := $(CORNERS:%=build/lib/fuvote_%.lib)
HEADERS    := $(CORNERS:%=build/char/%/header.spice)
DATASHEET  := $(CELLS:%=build/datasheets/%.md)
BLOCK      := build/block
TWIN       := build/block/kit
BLOCK_LEF  := $(CELLS:%=lef/%.lef)
CARDS      := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).card.tcl)
CHAR       := $(wildcard char/*.tcl) tools/card.tcl tools/toml.tcl tech/template.tcl

export PDK_ROOT

.SECONDEXPANSION:

.PHONY: all views verilog extract liberty datasheets block twin check test signoff update clean

all: views extract liberty verilog datasheets block twin $(BLOCK)/compare.txt

# ----------------------------------------------------------------------------
# Layout views
# ----------------------------------------------------------------------------

views: $(GDS) $(LEF)

build/gds/%.gds build/lef/%.lef &: cells/$$*/$$*.mag tools/views.tcl tools/lef.tcl
	@mkdir -p build/log
	FUVOTE_CELLS=$* $(MAGIC) tools/views.tcl > build/log/views_$*.log 2>&1 \
	    || (tail -20 build/log/views_$*.log; exit 1)

# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

extract: $(EXTRACTED) $(PEER_SPICE)

$(EXTRACTED) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
	signoff extract $(CONFIG) $(CELLS)

# Kit peers for the kit_compare tests, extracted the same way. The benches
# themselves take every netlist from signoff.
$(PEER_SPICE) &:
	signoff extract $(CONFIG) $(PEERS)

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

liberty: $(LIBERTY)

# The model header is the one that signoff gives its benches. A run of the
# tap bench at each corner leaves it in signoff's run folder, which each
# run empties, so the corners go one after the other.
$(HEADERS) &: $(CONFIG) $(LIMITS) build/gds/fuv_tap.gds
	@mkdir -p build/log
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) tap --corner $$corner > build/log/header_$$corner.log 2>&1 \
	        || { tail -20 build/log/header_$$corner.log; exit 1; }; \
	    mkdir -p build/char/$$corner; \
	    cp build/signoff/fuvote.sim.tap/spec/tap/$$corner/header.spice build/char/$$corner/ \
	        || exit 1; \
	done

build/lib/fuvote_%.lib: build/char/%/header.spice $(EXTRACTED) $(CARDS) $(CHAR) $(LIMITS)
	tclsh char/char.tcl -corner $* -header $< -limits $(LIMITS) -out $@ \
	    -run build/run/$* $(if $(JOBS),-jobs $(JOBS)) $(CELLS)

# ----------------------------------------------------------------------------
# Verilog models
# ----------------------------------------------------------------------------

verilog: $(VERILOG)

build/verilog/%.v: cells/$$*/$$*.card.tcl build/lib/fuvote_tt.lib tools/verilog.tcl \
                   tools/card.tcl tools/liberty.tcl char/grid.tcl
	@mkdir -p build/verilog
	tclsh tools/verilog.tcl $< build/lib/fuvote_tt.lib $@

# ----------------------------------------------------------------------------
# Datasheets
# ----------------------------------------------------------------------------

datasheets: $(DATASHEET)

build/datasheets/%.md: cells/$$*/$$*.card.tcl build/lef/%.lef $(LIBERTY) $(LIMITS) $(CONFIG) \
                       tools/datasheet.tcl tools/liberty.tcl tools/card.tcl char/grid.tcl
	@mkdir -p build/datasheets
	tclsh tools/datasheet.tcl -card $< -lef build/lef/$*.lef \
	    -lib tt=build/lib/fuvote_tt.lib -lib ss=build/lib/fuvote_ss.lib \
	    -kit tt=$(KIT_tt) -kit ss=$(KIT_ss) \
	    -limits $(LIMITS) -config $(CONFIG) -out $@

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

block: $(BLOCK)/tmr8.gds $(BLOCK)/report.txt $(CORNERS:%=$(BLOCK)/timing_%.txt)

$(BLOCK)/tmr8.v: block/tmr8/tmr8.tcl
	tclsh block/tmr8/tmr8.tcl $@

# The router runs on two threads on every machine, so that a local run
# and CI route the block alike.
$(BLOCK)/tmr8.odb $(BLOCK)/tmr8.def $(BLOCK)/tmr8_routed.v $(BLOCK)/tmr8.spef &: \
        $(BLOCK)/tmr8.v block/tmr8/flow.tcl block/tmr8/setup_fuvote.tcl tech/tracks.tcl \
        tech/fuvote_site.lef $(BLOCK_LEF) lib/fuvote_tt.lib
	@mkdir -p build/log
	FUVOTE_SETUP=block/tmr8/setup_fuvote.tcl FUVOTE_NETLIST=$< FUVOTE_OUTPUT=$(BLOCK) \
	    openroad -no_init -exit -threads 2 block/tmr8/flow.tcl > build/log/block_flow.log 2>&1 \
	    || (tail -20 build/log/block_flow.log; exit 1)
	@grep '^flow:' build/log/block_flow.log

# The report fails when a copy's cell leaves its fence or a band between
# fences is under 5.0 um.
$(BLOCK)/report.txt: $(BLOCK)/tmr8.def $(BLOCK_LEF) block/tmr8/report.tcl tools/def.tcl tools/lef.tcl \
        tools/text.tcl
	tclsh block/tmr8/report.tcl $< $(BLOCK_LEF) > $@.part
	mv $@.part $@

$(BLOCK)/timing_%.txt: $(BLOCK)/tmr8_routed.v $(BLOCK)/tmr8.spef lib/fuvote_%.lib block/tmr8/timing.tcl
	FUVOTE_DESIGN=tmr8 FUVOTE_NETLIST=$< FUVOTE_SPEF=$(BLOCK)/tmr8.spef \
	    FUVOTE_LIBERTY=lib/fuvote_$*.lib FUVOTE_CORNER=$* \
	    sta -no_init -exit block/tmr8/timing.tcl > $@.part 2>&1 || (tail -20 $@.part; exit 1)
	@grep '^timing: least' $@.part
	mv $@.part $@

$(BLOCK)/tmr8.gds: $(BLOCK)/tmr8.def $(GDS) block/tmr8/merge.tcl
	FUVOTE_DEF=$< FUVOTE_GDS=$@ FUVOTE_CELLS="$(CELLS)" $(MAGIC) block/tmr8/merge.tcl \
	    > build/log/block_merge.log 2>&1 || (tail -20 build/log/block_merge.log; exit 1)

# ----------------------------------------------------------------------------
# Kit-cell twin
# ----------------------------------------------------------------------------

# The same register from kit cells, through the same scripts on the kit's
# own site, for comparison only.
twin: $(TWIN)/report.txt $(CORNERS:%=$(TWIN)/timing_%.txt) $(TWIN)/testbench.txt

$(TWIN)/tmr8_kit.v: block/tmr8/tmr8.tcl
	tclsh block/tmr8/tmr8.tcl -cells kit $@

$(TWIN)/tmr8_kit.odb $(TWIN)/tmr8_kit.def $(TWIN)/tmr8_kit_routed.v $(TWIN)/tmr8_kit.spef &: \
        $(TWIN)/tmr8_kit.v block/tmr8/flow.tcl block/tmr8/setup_kit.tcl
	@mkdir -p build/log
	FUVOTE_SETUP=block/tmr8/setup_kit.tcl FUVOTE_NETLIST=$< FUVOTE_OUTPUT=$(TWIN) \
	    openroad -no_init -exit -threads 2 block/tmr8/flow.tcl > build/log/twin_flow.log 2>&1 \
	    || (tail -20 build/log/twin_flow.log; exit 1)
	@grep '^flow:' build/log/twin_flow.log

$(TWIN)/report.txt: $(TWIN)/tmr8_kit.def block/tmr8/report.tcl tools/def.tcl tools/lef.tcl \
        tools/text.tcl
	tclsh block/tmr8/report.tcl -cells kit $< $(KIT_LEF) > $@.part
	mv $@.part $@

$(TWIN)/timing_%.txt: $(TWIN)/tmr8_kit_routed.v $(TWIN)/tmr8_kit.spef block/tmr8/timing.tcl
	FUVOTE_DESIGN=tmr8_kit FUVOTE_NETLIST=$< FUVOTE_SPEF=$(TWIN)/tmr8_kit.spef \
	    FUVOTE_LIBERTY=$(KIT_$*) FUVOTE_CORNER=$* \
	    sta -no_init -exit block/tmr8/timing.tcl > $@.part 2>&1 || (tail -20 $@.part; exit 1)
	@grep '^timing: least' $@.part
	mv $@.part $@

$(TWIN)/testbench.txt: $(TWIN)/tmr8_kit_routed.v block/tmr8/testbench.tcl block/tmr8/tmr8.tcl \
        tools/text.tcl
	tclsh block/tmr8/testbench.tcl -module tmr8_kit -models $(KIT_VERILOG) $< build/run/testbench_kit \
	    > $@.part || (cat $@.part; exit 1)
	mv $@.part $@

$(BLOCK)/compare.txt: $(BLOCK)/report.txt $(CORNERS:%=$(BLOCK)/timing_%.txt) \
        $(TWIN)/report.txt $(CORNERS:%=$(TWIN)/timing_%.txt) block/tmr8/compare.tcl tools/text.tcl
	tclsh block/tmr8/compare.tcl $(BLOCK) $(TWIN) > $@.part
	mv $@.part $@
	@cat $@

# ----------------------------------------------------------------------------
# Own tests and sign-off
# ----------------------------------------------------------------------------

check: $(BLOCK)/tmr8_routed.v
	tclsh tools/template_check.tcl $(foreach cell,$(CELLS),cells/$(cell)/$(cell).mag)
	tclsh block/tmr8/testbench.tcl $(BLOCK)/tmr8_routed.v build/run/testbench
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
update: views liberty verilog datasheets
	mkdir -p lib doc/datasheets
	cp $(LEF) lef/
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/
	cp $(DATASHEET) doc/datasheets/

clean:
	rm -rf build
