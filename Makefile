# spangen

PYTHON ?= python3
SIGNOFF ?= signoff
CACE ?= $(PYTHON) -m cace
JOBS ?= 2
CONFIGS = signoff/primitives.toml signoff/adc8.toml
DATASHEETS = $(wildcard blocks/*/cace/*.yaml)

# Record the command and commit of a run beside its results
stamp = printf 'command = %s\ncommit = %s\n' "$(1)" "$$(git describe --always --dirty)" > $(2)

.PHONY: all install views layoutcheck test signoff datasheets cace-smoke pagecheck sizing \
        linearity-study linearity-plot cost nodesets stage-benches stage-cost clean

all: install views signoff datasheets

install:
	$(PYTHON) -m pip install --quiet --editable '.[test,datasheets]'

# Draw every view. The stamp lets sign-off and the datasheets reuse views that are
# newer than the generator, while the faults' builds call make views to redraw.
views:
	mkdir -p $(HOME)/.xschem
	$(PYTHON) -m spangen.views
	touch build/views.done

build/views.done: $(shell find spangen -name '*.py')
	$(MAKE) --no-print-directory views

# Centroids, dummy rows and guard rings of every unit array and of the comparator quad,
# read from build/gds
layoutcheck:
	$(PYTHON) -m spangen.layoutcheck --build build

test: install
	mkdir -p $(HOME)/.xschem
	$(PYTHON) -m pytest -v tests

signoff: build/views.done
	status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	    $(call stamp,$(SIGNOFF) run $$config,build/signoff/$$(basename $$config .toml).run); \
	done; exit $$status

# CACE leaves the working folder at the datasheet's root, blocks/BLOCK, so the run
# path is given relative to it.
datasheets: build/views.done
	set -e; for sheet in $(DATASHEETS); do \
	    block=$$(basename $$sheet .yaml); \
	    for source in schematic rcx; do \
	        command="$(CACE) $$sheet -s $$source -j $(JOBS) --run-path ../../build/cace/$$block/$$source --max-runs 1 --no-progress-bar"; \
	        echo "datasheets: $$command"; \
	        $$command; \
	        $(call stamp,$$command,build/cace/$$block/$$source.run); \
	        echo "runner = CACE $$($(CACE) --version | cut -d' ' -f2)" >> build/cace/$$block/$$source.run; \
	    done; \
	done
	# Write the pages only after every run, so no page changes the tree under a stamp
	set -e; for sheet in $(DATASHEETS); do \
	    $(PYTHON) -m spangen.datasheet $$(basename $$sheet .yaml); \
	done

# One nominal parameter of each CACE datasheet on the schematic, for CI
cace-smoke: build/views.done
	$(PYTHON) -m spangen.cacesmoke --jobs $(JOBS)

# Each committed datasheet page against the figures of the last sign-off run
pagecheck:
	$(PYTHON) -m spangen.pagecheck

# The sizing study runs outside CI: 1,386 ngspice runs through signoff sim
sizing: install
	$(PYTHON) -m spangen.sizing.spmax
	$(PYTHON) -m spangen.sizing.unit_pair

# The linearity study runs outside CI: histogram against transition figures of two sets
# of 1000 drawn converters
LINEARITY_STUDY = $(PYTHON) -m spangen.linearity.study --samples 1000 --seed 11

linearity-study:
	mkdir -p build/linearity
	$(LINEARITY_STUDY)
	$(call stamp,$(LINEARITY_STUDY),build/linearity/study.run)

linearity-plot:
	$(PYTHON) -m spangen.linearity.study --plot doc/linearity_dnl_inl.png

# The cost bench runs outside CI: converter-shaped analyses on a converter-size
# extracted deck, each on one core
COST = $(PYTHON) -m spangen.cost --benches linearity,codes,speed

cost: build/views.done
	mkdir -p build/cost
	$(COST)
	$(call stamp,$(COST),build/cost/cost.run)

# Node sets of the stage-1 warm states from two nominal transients on the schematic at
# tt, 27 C, and the benches written from them; both are committed
nodesets: build/views.done
	$(PYTHON) -m spangen.adc.states --schematic
	$(PYTHON) -m spangen.adc.benches

# The stage benches that do not fit the flow budget run outside CI on the extracted stage,
# at the nine corner-temperatures, JOBS runs at a time; each run leaves its figures in
# build/stage1/BENCH-CORNER-TEMP
STAGE_RUNS = $(foreach bench,measure held,$(foreach corner,tt ss ff,$(foreach temp,-40 27 85,$(bench):$(corner):$(temp))))

stage-benches: build/views.done
	mkdir -p build/stage1
	printf '%s\n' $(STAGE_RUNS) | xargs -P $(JOBS) -I{} sh -c 'set -- $$(echo {} | tr : " "); \
	    run=build/stage1/$$1-$$2-$$3; command="$(SIGNOFF) sim blocks/stage1/benches.toml $$1 --corner $$2 --at temp=$$3"; \
	    printf "command = %s\ncommit = %s\n" "$$command" "$$(git describe --always --dirty)" > $$run.run; \
	    $$command --out $$run > $$run.txt 2>&1; status=$$?; echo "stage-benches: $$1 $$2 $$3 exit $$status"; \
	    cat $$run.txt; exit $$status'

# Cost of the warm states on the extracted stage at tt, 27 C and ss, -40 C, with the
# stage bench's 40 mismatch samples beside them, four simulations at a time, outside CI
STAGE_COST = $(PYTHON) -m spangen.adc.stagecost --out build/stagecost

stage-cost: build/views.done
	mkdir -p build/stagecost
	$(STAGE_COST)
	$(call stamp,$(STAGE_COST),build/stagecost/stagecost.run)

clean:
	rm -rf build
