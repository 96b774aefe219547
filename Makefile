# nabix: thick-oxide NAND3 rivals and their row cells on IHP SG13G2

# lclayout routes the same way twice only where hash(None) is fixed, which is Python 3.12 and newer
PYTHON ?= /usr/bin/python3
VENV := build/venv
NABIX := $(VENV)/bin/nabix
PYTEST := $(VENV)/bin/pytest
TECH := tech/sg13g2_hv.py
CONFIG := signoff/hvlib.toml
CELLS := $(notdir $(wildcard cells/*))

# STAGE TIMER: prints the wall time of a recipe line and keeps its exit code
timed = start=$$(date +%s); $(2); rc=$$?; echo "stage $(1): $$(( $$(date +%s) - start )) s$(3)"; exit $$rc

.PHONY: all study test venv gen cell views placements extract lib sweep report block dense signoff signoff-dense pytest \
	pending clean check-lef check-gen check-lib check-sweep check-ratings check-report

all: study

# pip's own chatter goes to build/setup.log, which is printed only when the install fails
$(VENV)/.done: pyproject.toml
	@mkdir -p build
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 12))' || { echo "$(PYTHON) is older than 3.12"; false; }
	@$(call timed,setup,{ $(PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install -q --upgrade pip && $(VENV)/bin/pip install -q -e '.[test]'; } > build/setup.log 2>&1 && touch $@ || { cat build/setup.log; false; })

venv: $(VENV)/.done

# one build of every cell per make run, however many targets need it; a failed gen leaves no stamp
SOURCES := $(wildcard cells/*/* parts/*/* tech/*.py nabix/*.py)
build/gen.done: $(VENV)/.done $(SOURCES)
	@rm -f $@
	@$(call timed,gen,$(NABIX) gen all --tech $(TECH) && touch $@,$(comma) $(words $(CELLS)) cells)

gen: build/gen.done

# one cell, as a fault's build remakes it
cell: venv
	PYTHONPATH=$(CURDIR) $(NABIX) gen $(CELL) --tech $(TECH)

# committed copies of built views; signoff's rebuilt check compares them
views: gen lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	for file in build/verilog/*.v; do cp $$file cells/$$(basename $$file .v)/; done
	for file in build/cdl/*.cdl; do cp $$file cells/$$(basename $$file .cdl)/; done

placements: gen
	for file in build/placements/*/placement.json; do cp $$file cells/$$(basename $$(dirname $$file))/; done
	for file in build/placements/parts/*/placement.json; do cp $$file parts/$$(basename $$(dirname $$file))/; done

build/extract.done: build/gen.done
	@rm -f $@
	@$(call timed,extract,for cell in $(CELLS); do signoff extract $(CONFIG) $$cell || exit 1; done && touch $@,$(comma) $(words $(CELLS)) cells)

extract: build/extract.done

# both locked corners on the extracted netlists, one ngspice session per cell and corner at a time on each core;
# the progress lines go to build/lib.log
JOBS ?= $(shell nproc)
build/lib.done: build/extract.done signoff/hvlib.limits.toml
	@rm -f $@
	@$(call timed,lib,$(NABIX) lib all --corners typ$(comma)slow --jobs $(JOBS) 2> build/lib.log && touch $@ || { grep -v ': point ' build/lib.log | tail -20; false; },$(comma) $(JOBS) jobs)
	@grep -E '^nabix lib: [0-9]' build/lib.log | sed 's/^/  /'

lib: build/lib.done

# the routed test block; OpenROAD's placement here draws no random numbers, so no seed is set
block: gen
	@$(call timed,block,openroad -exit block/block.tcl > build/block.log 2>&1 && $(VENV)/bin/python block/stream.py || { tail -20 build/block.log; false; })
	@grep -E 'TAP-000|DPL-0001|GRT-0240|^die |^(hv|bc)_' build/block.log | sed 's/^/  /'

signoff: gen block lib
	@$(call timed,signoff,signoff run $(CONFIG))

# the dense block: Yosys and ABC onto the hv cells of the committed typ Liberty, OpenROAD sizes the output
# drivers, then places and routes at 70% utilisation
dense: gen
	@mkdir -p build/dense
	@$(call timed,dense,{ yosys -c block/dense_synth.tcl && openroad -exit block/dense_drive.tcl && \
		openroad -exit block/dense.tcl && $(VENV)/bin/python block/stream.py build/dense; } > build/dense.log 2>&1 || \
		{ tail -20 build/dense.log; false; })
	@grep -E 'TAP-000|DPL-0001|GRT-0240|^die |^utilisation |^hv_' build/dense.log | sed 's/^/  /'

signoff-dense: dense
	@$(call timed,signoff dense,signoff run $(CONFIG) --only routed -D block=dense --out build/signoff/dense)

# some tests read the extracted netlists and the Liberty that the stages before build
pytest: lib
	@$(call timed,pytest,$(PYTEST) -q tests)

pending:
	@echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending

test: pytest
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory signoff-dense
	@$(MAKE) --no-print-directory pending

# the whole sweep of each family, both corners twice, in two ngspice sessions a family and as many families at once
# as the cores hold; progress lines go to build/sweep_FAMILY.log
FAMILIES := nand3 aoi21 oai21 nor4
SWEEPS ?= $(shell echo $$(( $(JOBS) / 2 > 1 ? $(JOBS) / 2 : 1 )))

sweep: build/extract.done
	@$(MAKE) --no-print-directory -j$(SWEEPS) $(addprefix sweep-,$(FAMILIES))

sweep-%: build/extract.done
	@$(call timed,sweep $*,$(NABIX) sweep $* --load 0.2p --vdd 2.0:3.3 --corners typ$(comma)slow --repeat 2> build/sweep_$*.log || { tail -20 build/sweep_$*.log; false; })

# the datasheets and the study of each family, from its sweep and the committed Liberty, LEF and CDL; it refuses a
# sweep of other views
report: $(addprefix report-,$(FAMILIES))

report-%: venv
	@$(call timed,report $*,$(NABIX) report $* 2> build/report_$*.log || { tail -20 build/report_$*.log; false; })
	@grep -E 'ngspice analyses' build/report_$*.log | sed 's/^/  /'

study: sweep
	@$(MAKE) --no-print-directory report
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build

comma := ,

# own tests on this tree's sources, each the command of a planted fault
check-lef: venv
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q -p no:cacheprovider tests/test_lef.py

check-gen: venv
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q -p no:cacheprovider tests/test_views.py

check-lib: venv
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q -p no:cacheprovider tests/test_libwriter.py

check-sweep: venv
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q -p no:cacheprovider tests/test_toggle.py

check-ratings: venv
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q -p no:cacheprovider tests/test_ratings.py

check-report: venv
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q -p no:cacheprovider tests/test_ranking.py tests/test_report.py
