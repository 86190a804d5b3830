# Hoira: the main job and the tests.
#   make          the loop bench at typical (the whole transistor loop, integer mode, N = 10)
#   make test     builds from source, runs `signoff run` on each configuration in signoff/,
#                 prints signoff/pending, and runs the project's own tests
# Run folders live under build/ and are never committed.

SIGNOFF  ?= signoff
PYTHON_EXE ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt

.PHONY: all loop bench build layout model params mash-test signoff-run pending test docs crossings clean

all: loop

# The main job: the loop at typical, through signoff's one-bench runner.
loop:
	$(SIGNOFF) sim signoff/hoira.toml loop --corner $(CORNER) -j 1 --out build/sim/loop

# Any one bench at one corner: make bench B=vco CORNER=ss_hot
bench:
	$(SIGNOFF) sim signoff/hoira.toml $(B) --corner $(CORNER) -j 1 --out build/sim/$(B)

# Everything that is built from source (the SPICE cells and benches need no build).
build: model layout
	bash tests/mash/run.sh --build-only

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/vco.gds build/layout/vco.spice

build/layout/vco.gds: layout/vco.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vco.tcl </dev/null
	test -s $@

# magic's netlist has a device a finger; the benches simulate it with parallel fingers merged
build/layout/vco.spice: build/layout/vco.gds tools/merge_fingers.py
	$(SIGNOFF) extract signoff/vco.toml vco
	python3 tools/merge_fingers.py build/extracted/vco.spice > $@

model:
	$(MAKE) --no-print-directory -C model

params:
	@for c in tt ss_hot ff_cold; do python3 benches/model.py --write-params tests/cases/params/$$c.txt || exit $$?; done

# each block's bench at the crossings of the specification's ranges, outside CI; the table of every
# figure, miss and failure goes to build/crossings/crossings.md
JOBS ?= 4
crossings:
	-$(SIGNOFF) sim tests/cases/crossings.toml vco vcobuf div pfd cp outgate --corner ss_cold,ff_hot_low,ss_hot_bcs,ff_cold_wcs -j $(JOBS) --out build/crossings
	python3 tools/crossings.py build/crossings > build/crossings/crossings.md; cat build/crossings/crossings.md

mash-test:
	bash tests/mash/run.sh

signoff-run:
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit $$?; done

pending:
	@echo "== signoff/pending (every figure not yet met, and every part not built yet)"; cat signoff/pending

test:
	bash tests/run.sh

# The README's results table, doc/datasheet.md and the PNGs, from a whole signoff run of each
# configuration (RUN and RUN_VCO) and the GDS it judged; LABEL names that run in each of them.
RUN     ?= build/signoff/hoira
RUN_VCO ?= build/signoff/vco
GDS     ?= build/layout/vco.gds
LABEL   ?= the signoff run in $(RUN)
docs:
	python3 tools/tables.py $(RUN) $(RUN_VCO) --label "$(LABEL)"
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	python3 tools/plot_tuning.py $(RUN)/spec/vco/tt/tuning.csv doc/tuning.png "vco bench, tt, $(LABEL)"
	python3 tools/plot_lock.py $(RUN)/spec/loop/tt doc/lock.png "$(LABEL)"
	if [ -f $(RUN)/spec/model/tt/pn_by_source.csv ]; then \
	  python3 tools/plot_noise.py $(RUN)/spec/model/tt/pn_by_source.csv doc/phase_noise.png "$(LABEL)"; \
	else echo "docs: $(RUN) has no phase noise by source at tt; doc/phase_noise.png is left from its own run"; fi
	$(PYTHON_EXE) tools/plot_layout.py $(GDS) doc/layout.png

clean:
	rm -rf build
