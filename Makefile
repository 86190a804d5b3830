SIGNOFF  ?= signoff
PYTHON_EXE ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt

.PHONY: all loop bench build layout flow model params mash-test signoff-run pending test docs crossings drift-check drift-sweep clean

all: loop

loop: build
	$(SIGNOFF) sim signoff/hoira.toml loop --corner $(CORNER) -j 1 --out build/sim/loop

bench: build
	$(SIGNOFF) sim signoff/hoira.toml $(B) --corner $(CORNER) -j 1 --out build/sim/$(B)

build: model layout
	bash tests/mash/run.sh --build-only

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/vco.gds build/layout/vco.spice

build/layout/vco.gds: layout/vco.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vco.tcl </dev/null
	test -s $@

# parallel fingers merged with m for the benches
build/layout/vco.spice: build/layout/vco.gds tools/merge_fingers.py
	$(SIGNOFF) extract signoff/vco.toml vco
	python3 tools/merge_fingers.py build/extracted/vco.spice > $@

model:
	$(MAKE) --no-print-directory -C model

flow:
	bash flow/run.sh

params:
	@for c in tt ss_hot ff_cold; do python3 benches/model.py --write-params tests/cases/params/$$c.txt || exit $$?; done

# crossing corners, outside CI
JOBS ?= 4
crossings:
	-$(SIGNOFF) sim tests/cases/crossings.toml vco vcobuf div pfd cp outgate --corner ss_cold,ff_hot_low,ss_hot_bcs,ff_cold_wcs -j $(JOBS) --out build/crossings
	python3 tools/crossings.py build/crossings > build/crossings/crossings.md; cat build/crossings/crossings.md
	$(MAKE) --no-print-directory drift-sweep

# the model bench's drift_hold check alone, at one corner
drift-check: build
	$(SIGNOFF) sim tests/cases/crossings.toml drift_check --corner $(CORNER) -j 1 --out build/sim/drift_check

# every band at the four corners of temperature and supply, with the corner's process and passives
DRIFT_CORNERS ?= tt,ss_hot,ff_cold,ss_hot_bcs,ff_cold_wcs
drift-sweep: build
	-$(SIGNOFF) sim tests/cases/crossings.toml drift --corner $(DRIFT_CORNERS) -j $(JOBS) --out build/drift
	@for d in build/drift/spec/drift/*/; do echo "== $$d"; grep -E "^(drift_|sweep_|drift miss|bench:)" $$d/command.log; done

mash-test:
	bash tests/mash/run.sh

signoff-run:
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit $$?; done

pending:
	@echo "== signoff/pending (every figure not yet met, and every part not built yet)"; cat signoff/pending

test:
	bash tests/run.sh

# documents from a whole signoff run; LABEL names the run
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
	python3 tools/plot_lor.py $(RUN)/spec/loop/tt doc/lor.png "$(LABEL)"
	$(PYTHON_EXE) flow/plot_routed.py && cp build/flow/routed.png doc/routed.png

clean:
	rm -rf build
