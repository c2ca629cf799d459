# Only the targets that run the PDK's tools need PDK_ROOT
KIT_GOALS := $(filter-out test clean,$(or $(MAKECMDGOALS),all))
ifneq ($(KIT_GOALS),)
ifndef PDK_ROOT
$(error PDK_ROOT is not set, and $(KIT_GOALS) needs it. It must name the folder that holds sky130A)
endif
endif

KIT := $(PDK_ROOT)/sky130A/libs.tech
SIZES := designs/fdda_sizes.json
WRITER := python3 -m nil_settle.writer
WRITER_SOURCE := nil_settle/writer.py
BENCHES := settle offset loop cmfb powerup
LONG_BENCHES := settle_long settle_forty loop_long cmfb_long powerup_long

# Our instance names already begin with X, so the kit's spiceprefix is turned
# off. With it, XM_IN1 would be netlisted as XXM_IN1. build/fdda comes first in
# the library path, so that a testbench's deck holds the sized block.
XSCHEM := xschem -s -q -x --rcfile $(KIT)/xschem/xschemrc
XSCHEM_PATH := [file normalize build/fdda]:$$XSCHEM_LIBRARY_PATH:[file normalize xschem]
XSCHEM_SETUP := set undo_type memory; set spiceprefix 0; set XSCHEM_LIBRARY_PATH $(XSCHEM_PATH)
XSCHEM_HOME := $(HOME)/.xschem

MAGIC := magic -dnull -noconsole -rcfile $(KIT)/magic/sky130A.magicrc

TABLE_SOURCES := nil_settle/tables.py nil_settle/mismatch.py nil_settle/kit.py
PLOTS := doc/gmid_nfet_g5v0d10v5.png doc/gmid_pfet_g5v0d10v5.png

.PHONY: all netlists layout wiring wiring-places wiring-cost crossings tables plots pair study benches-check test clean
.DELETE_ON_ERROR:
.SECONDARY: $(BENCHES:%=build/benches/%.sch) $(LONG_BENCHES:%=build/benches/%.sch)

all: netlists layout wiring

netlists: build/fdda/fdda.spice $(BENCHES:%=build/benches/%.spice) $(LONG_BENCHES:%=build/benches/%.spice)

layout: build/fdda/fdda.gds

wiring: build/pex/fdda.spice

tables: build/tables/checks.json

plots: $(PLOTS)

pair: build/pair/report.json

study: build/study/study.json

benches-check: netlists wiring
	python3 -m nil_settle.benches --jobs 3

test:
	python3 -m pytest -q

clean:
	rm -rf build

# XSCHEM HOME
# xschem exits without a netlist where HOME has no .xschem folder.
$(XSCHEM_HOME):
	mkdir -p $@

# BLOCK
build/fdda/fdda.sch: xschem/fdda.sch $(SIZES) $(WRITER_SOURCE)
	$(WRITER) $< $(SIZES) $@

# xschem takes the port order from a symbol beside the schematic, and falls
# back on the order of the pins drawn. The copy keeps the symbol's order.
build/fdda/fdda.sym: xschem/fdda.sym
	mkdir -p $(@D)
	cp $< $@

# lvs_netlist selects the kit's lvs_format (W, L, nf and m only) and wraps
# the block in .subckt fdda.
build/fdda/fdda.spice: build/fdda/fdda.sch build/fdda/fdda.sym | $(XSCHEM_HOME)
	rm -f $@
	$(XSCHEM) -n --tcl '$(XSCHEM_SETUP); set lvs_netlist 1' -o $(@D) -N $(@F) $<
	test -s $@

# BENCHES
build/benches/%.sch: xschem/tb_%.sch $(SIZES) $(WRITER_SOURCE)
	$(WRITER) --subset $< $(SIZES) $@

# lvs_netlist would wrap a testbench in .subckt too, so the bench netlist
# selects lvs_format explicitly.
build/benches/%.spice: build/benches/%.sch build/fdda/fdda.sch build/fdda/fdda.sym | $(XSCHEM_HOME)
	rm -f $@
	$(XSCHEM) --tcl '$(XSCHEM_SETUP)' --command 'xschem set format lvs_format; xschem netlist' \
		-o $(@D) -N $(@F) $<
	test -s $@

# LAYOUT
# The layout script reads its devices, nets and sizes from the block's netlist.
build/fdda/fdda.gds: $(sort layout/fdda.tcl layout/netlist.tcl $(wildcard layout/*.tcl)) build/fdda/fdda.spice
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) layout/fdda.tcl < /dev/null
	test -s $@

# WIRING
# signoff extracts the layout with wire resistance. Its substrate and p-taps
# come out as one mesh of about 93,000 resistors on VSS, on which an operating
# point takes minutes and lands on a latched state, so we join the pieces of
# VSS and keep every other resistor. The configuration names the result as the
# block's extraction, and the -D below takes that name away for Magic's own run.
build/extracted/fdda.spice: build/fdda/fdda.gds build/fdda/fdda.spice signoff/fdda.toml
	signoff extract signoff/fdda.toml fdda -D wiring= --out build/pex/extract
	test -s $@

build/pex/fdda.spice: build/extracted/fdda.spice nil_settle/extraction.py
	python3 -m nil_settle.extraction join $< $@ --net VSS

# Magic's resistors by net class and by place in the layout, from the
# resistance file that signoff keeps beside its extraction.
wiring-places: build/extracted/fdda.spice
	python3 -m nil_settle.extraction locate $< build/pex/extract/cells/fdda/rc/flat.res.ext build/fdda/fdda.gds

# The benches at tt, and the offset bench's first two samples, on the
# extraction with resistance and on a copy of the configuration with
# capacitance only. signoff sim takes no single sample, and exits 1 where a
# row is missed.
wiring-cost: netlists wiring
	sed -e '/^parasitics = /d' -e '/^extracted = /d' signoff/fdda.toml > build/pex/capacitance.toml
	for wiring in capacitance resistance; do \
		configuration=$$([ $$wiring = capacitance ] && echo build/pex/capacitance.toml || echo signoff/fdda.toml); \
		signoff sim $$configuration settle loop cmfb --corner tt --samples 0 -j 1 --out build/pex/$$wiring/nominal; \
		[ $$? -le 1 ] || exit 2; \
		signoff sim $$configuration offset --corner tt --samples 2 -j 1 --out build/pex/$$wiring/samples; \
		[ $$? -le 1 ] || exit 2; \
	done

# CROSSINGS
# The benches at the specification's corners and at the four crossings of
# signoff/crossings.toml, on the schematic and on the extraction, without
# Monte Carlo. signoff sim exits 1 where a row is missed, which at a crossing
# is a figure for the note and not a failed run. The ranges deck reads devices
# by their schematic names, which the extraction does not keep, so it runs on
# the schematic only.
CROSSING_BENCHES := loop cmfb offset settle powerup

crossings: netlists wiring
	signoff sim signoff/crossings.toml ranges $(CROSSING_BENCHES) --schematic --samples 0 -j 3 \
		--out build/crossings/schematic > build/crossings.schematic.log; \
	[ $$? -le 1 ] || exit 2
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --samples 0 -j 3 \
		--out build/crossings/extracted > build/crossings.extracted.log; \
	[ $$? -le 1 ] || exit 2

# TABLES
# The command runs every sweep and mismatch deck, each in its own folder on
# one ngspice thread, as many at once as there are cores.
build/tables/checks.json: $(TABLE_SOURCES) signoff/fdda.limits.toml
	python3 -m nil_settle tables --output $(@D)

$(PLOTS) &: build/tables/checks.json nil_settle/plots.py
	python3 -m nil_settle.plots --tables build/tables --output doc

# SINGLE PAIR
build/pair/report.json: build/tables/checks.json nil_settle/pair.py designs/fdda.toml
	python3 -m nil_settle pair designs/fdda.toml --tables build/tables --output build

# SECOND-CUT STUDY
# Every candidate of study/second_cut runs the project's benches on its
# schematic netlist at its own VCM. Outside CI: it takes about five minutes.
STUDY_SOURCES := $(wildcard study/second_cut/*) nil_settle/study.py
build/study/study.json: $(STUDY_SOURCES) $(LONG_BENCHES:%=build/benches/%.spice) signoff/fdda.limits.toml
	python3 -m nil_settle.study --output $(@D)
