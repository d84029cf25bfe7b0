VENV := build/venv
PYTHON := $(VENV)/bin/python
SOURCES := $(shell find longleaf -name '*.py') pyproject.toml
PRIMITIVES := params/primitives.toml params/lpf6.toml params/lpf6_top.toml

.PHONY: all views ota-views test check-rings check-guard check-enclosure check-tf check-wiring signoff synth check-synth long clean

BENCHES := $(patsubst xschem/ota_%_tb.sch,build/benches/ota_%.sp,$(wildcard xschem/ota_*_tb.sch))

FILTER := params/lpf6.toml params/lpf6_top.toml

all: build/primitives.done build/spice/ota.spice build/gds/ota.gds $(BENCHES) build/spice/lpf6.spice build/gds/lpf6.gds

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

build/primitives.done: $(PYTHON) $(SOURCES) $(PRIMITIVES)
	rm -rf build/gds build/spice build/reports
	$(PYTHON) -m longleaf.build $(PRIMITIVES) --out build > build/primitives.list
	touch $@

# the OTA's layout from its sizes, after the primitives, whose rule empties build/gds
build/gds/ota.gds: params/ota.toml $(SOURCES) build/primitives.done
	$(PYTHON) -m longleaf.blocks.ota params/ota.toml --out build

# the filter's layout from its parts, placed and routed, after the OTA's layout, whose cell it places
build/gds/lpf6.gds: $(FILTER) params/ota.toml params/lpf6_layout.toml $(SOURCES) build/gds/ota.gds
	$(PYTHON) -m longleaf.blocks.lpf6_layout $(FILTER) params/ota.toml params/lpf6_layout.toml --out build

# the OTA from its schematic, with the sch_path line made relative so that every checkout writes the same file
build/spice/ota.spice: xschem/ota.sch xschem/ota.sym xschem/xschemrc build/primitives.done
	mkdir -p build/xschem build/spice
	cd xschem && xschem -n -s -q -x --rcfile xschemrc -o ../build/xschem ota.sch
	(echo "* made by xschem -n -s -q -x from xschem/ota.sch"; \
	 sed 's|^\*\* sch_path: .*/xschem/|** sch_path: xschem/|' build/xschem/ota.spice) > $@

# the filter's schematic and its primitives' symbols, from the synthesis and the top level's sizes
xschem/lpf6.sch: $(FILTER) longleaf/blocks/lpf6.py longleaf/views/symbol.py longleaf/build.py $(PYTHON)
	$(PYTHON) -m longleaf.blocks.lpf6 $(FILTER) --out xschem

# the filter from its schematic, with the subcircuits of the primitives that it places
build/spice/lpf6.spice: xschem/lpf6.sch xschem/ota.sym xschem/ota.sch xschem/xschemrc build/primitives.done
	mkdir -p build/xschem build/spice
	cd xschem && xschem -n -s -q -x --rcfile xschemrc -o ../build/xschem lpf6.sch
	(echo "* made by xschem -n -s -q -x from xschem/lpf6.sch, with the primitives' subcircuits from longleaf.netlist"; \
	 sed 's#^\*\* \(sch\|sym\)_path: .*/xschem/#** \1_path: xschem/#' build/xschem/lpf6.spice; \
	 for cell in $$($(PYTHON) -m longleaf.blocks.lpf6 $(FILTER) --cells); do sed 1d build/spice/$$cell.spice; done) > $@

# testbenches from their schematics, as plain decks whose first line names the schematic
build/benches/ota_%.sp: xschem/ota_%_tb.sch xschem/ota.sym xschem/ota.sch xschem/xschemrc xschem/benchrc
	mkdir -p build/xschem build/benches
	cd xschem && xschem -n -s -q -x --rcfile benchrc -o ../build/xschem ota_$*_tb.sch
	(echo "* made by xschem -n -s -q -x from xschem/ota_$*_tb.sch"; \
	 sed 's#^\*\* \(sch\|sym\)_path: .*/xschem/#** \1_path: xschem/#' build/xschem/ota_$*_tb.spice) > $@

# refresh the committed views from the build
views: all
	rm -rf views/spice views/reports
	cp -r build/spice build/reports views/
	cp build/benches/ota_*.sp benches/

# the views as the OTA's faults need them, without routing the filter again around the faulty OTA
ota-views: build/primitives.done build/spice/ota.spice build/gds/ota.gds $(BENCHES)
	rm -rf views/spice views/reports
	cp -r build/spice build/reports views/
	cp build/benches/ota_*.sp benches/

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# one BLAS thread, so that a second run writes the same bytes
synth: $(PYTHON)
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m longleaf.synth params/lpf6_prototype.toml --values params/lpf6_unrounded.toml \
	    --out params/lpf6.toml --doc doc/lpf6_synthesis.rst

# the synthesis again against its committed values, and the committed files rendered from those
check-synth: $(PYTHON)
	mkdir -p build/synth
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m longleaf.synth params/lpf6_prototype.toml --values build/synth/lpf6_unrounded.toml
	$(PYTHON) -m longleaf.synth.values compare params/lpf6_unrounded.toml build/synth/lpf6_unrounded.toml
	$(PYTHON) -m longleaf.synth.values render params/lpf6_unrounded.toml --out build/synth/lpf6.toml --doc build/synth/lpf6_synthesis.rst
	cmp build/synth/lpf6.toml params/lpf6.toml
	cmp build/synth/lpf6_synthesis.rst doc/lpf6_synthesis.rst

# the extracted filter of the last signoff run of lpf6 as a transfer function against that run's trim bench, at tt;
# the bounds are twice the first comparison's largest differences (doc/lpf6.rst, Transfer-function check)
check-tf: $(PYTHON)
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m longleaf.measure.tf build/signoff/lpf6/netlists/lpf6.spice --flat --run build/signoff/lpf6 \
	    --ota-figures build/signoff/ota/spec/values.csv --limits signoff/lpf6.limits.toml \
	    --target 3m=3e6 --target 4m=4e6 --high 4m --corner-bound 1 --peaking-bound 0.1 --gain-bound 0.1

# the bank wiring against the primitives' last signoff run at tt; 0.1 fF is twice the rounding of the committed figures, printed to 0.1 and 0.01 fF
check-wiring: $(PYTHON)
	$(PYTHON) -m longleaf.synth.wiring params/lpf6_prototype.toml --run build/signoff/primitives --deck benches/bank.sp --bound-ff 0.1

check-rings: all
	$(PYTHON) -m longleaf.rules.ring_net build/gds/ring_*.gds

# every built OTA and pair, or the one layout that GDS names
ifdef GDS
check-guard: $(PYTHON)
	$(PYTHON) -m longleaf.rules.guard_ring $(GDS)
else
check-guard: all
	$(PYTHON) -m longleaf.rules.guard_ring build/gds/ota*.gds build/gds/lpf6.gds build/gds/pair_*.gds
endif

# every built layout, the primitives alone and abutted, the OTA and the filter
check-enclosure: all
	$(PYTHON) -m longleaf.rules.enclosure build/gds/*.gds

signoff: all
	signoff run signoff/primitives.toml
	signoff run signoff/ota.toml
	signoff run signoff/lpf6.toml

# outside CI: 60 mismatch samples, the loop at 500 points a decade, and the shortest benches at every crossing of the OTA
CROSSINGS := ff_hot_3v0_low ff_hot_3v0_high ss_cold_low ss_hot_low ff_cold_high
long: all
	signoff sim signoff/ota.toml mc --schematic --samples 60
	signoff sim signoff/ota_crossings.toml loop_fine --schematic
	for corner in $(CROSSINGS); do \
	    for bench in supply loop ramp; do \
	        signoff sim signoff/ota_crossings.toml $$bench --schematic --corner $$corner || exit 1; \
	    done; \
	done

clean:
	rm -rf build
