SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CORNERS := tt_0p70v_25c tt_0p50v_25c
# CI sample, as signoff/asap7.toml's [[rebuilt]] entries name it
SAMPLE := INVx8_ASAP7_75t_R INVx8_ASAP7_75t_SL NAND2xp33_ASAP7_75t_R NAND3xp33_ASAP7_75t_SL
# transients of the sample over both corners, and of the timed paths and receiver bench
BUDGET := pincap 28 grid 0 sides 112 tables 12000 paths 492
JOBS ?= 2

# abc hangs where TMPDIR is long
export TMPDIR := /tmp
APPLYSIGMA := tclsh bin/applysigma

# the Python liberty-parser, the peer that the round-trip tests compare with
PEER := build/peer/bin/python

# report of make paths; reports/paths.md is written by make paths PATHS_REPORT=reports/paths.md
PATHS_REPORT ?= build/paths/paths.md

.PHONY: help deps peer lib sample budget merge map paths test check histograms roundtrip-all dcalc bench-parse clean

# a bare make only prints the targets, because lib rewrites committed files
help:
	@echo "make test     the tcltest suite"
	@echo "make lib      characterise every cell of spec/cells.tcl into liberty/ (rewrites committed files)"
	@echo "make sample   characterise the CI sample into build/liberty/ on the committed grid"
	@echo "make budget   the simulation counts of the sample and of make paths against BUDGET"
	@echo "make merge    join each corner's files into build/lib/CORNER/"
	@echo "make map      map designs/cmp4.v onto each joined library"
	@echo "make paths    time the chains of designs/ in OpenSTA and ngspice on the joined libraries"
	@echo "make check    merge, map and signoff run signoff/asap7.toml"
	@echo "make histograms  per-flavour error histograms from signoff's last run, into build/histograms/"
	@echo "make roundtrip-all  round trip of every shipped ASAP7 Liberty file, report in reports/"
	@echo "make dcalc    report_dcalc on the shipped RVT TT SIMPLE and INVBUF files and on their round-tripped copies"
	@echo "make bench-parse    parse times of applysigma, the peer and OpenSTA on the shipped RVT TT set"
	@echo "JOBS=N sets the ngspice runs at once (default $(JOBS))"
	@echo "tclsh bin/applysigma help lists the subcommands of the command line and their options"

# Tcl and tcllib from Debian where missing; the kit, ngspice, Yosys, OpenSTA
# and signoff come with the machine's image
deps:
	@if ! echo 'package require json; package require tcltest' | tclsh >/dev/null 2>&1; then \
	    apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q tcl8.6 tcllib; \
	fi

peer: $(PEER)

$(PEER):
	python3 -m venv build/peer
	build/peer/bin/pip install -q liberty-parser==0.0.29

lib: deps
	for corner in $(CORNERS); do \
	    $(APPLYSIGMA) characterise -corner $$corner -out liberty -build build -jobs $(JOBS); \
	done

sample: deps
	for corner in $(CORNERS); do \
	    $(APPLYSIGMA) characterise -corner $$corner -cells "$(SAMPLE)" -out build/liberty \
	        -grid liberty/$$corner/grid.tcl -states liberty/$$corner/states.tcl \
	        -build build/runs/sample -jobs $(JOBS); \
	done

budget: deps
	$(APPLYSIGMA) budget -budget "$(BUDGET)" $(foreach corner,$(CORNERS),build/runs/sample/$(corner)/stats.tcl) \
	    build/paths/stats.tcl

# written library less the cells pending leaves out, and every cell file for make paths
merge: deps
	for corner in $(CORNERS); do \
	    $(APPLYSIGMA) join -dir liberty/$$corner -pending signoff/pending -corner $$corner \
	        -out build/lib/$$corner/applysigma_asap7_$$corner.lib; \
	    $(APPLYSIGMA) join -dir liberty/$$corner -out build/lib/characterised/$$corner/applysigma_asap7_$$corner.lib; \
	done

map: merge
	mkdir -p build/map
	for corner in $(CORNERS); do \
	    LIBERTY=build/lib/$$corner/applysigma_asap7_$$corner.lib OUT=build/map/cmp4_$$corner.v \
	        yosys -q -l build/map/cmp4_$$corner.log -c designs/map.tcl; \
	    if grep -E -i '(^|[^_])error|assert' build/map/cmp4_$$corner.log; then \
	        echo "map: $$corner: yosys or abc reported an error"; exit 1; \
	    fi; \
	    grep -q 'ASAP7_75t' build/map/cmp4_$$corner.v || { echo "map: $$corner: no cell mapped"; exit 1; }; \
	done

paths: merge
	$(APPLYSIGMA) paths -jobs $(JOBS) -report $(PATHS_REPORT)

test: deps peer
	tclsh tests/all.tcl

roundtrip-all: deps
	tclsh tests/roundtrip_all.tcl -jobs $(JOBS)

dcalc: deps
	tclsh sta/dcalc_run.tcl

bench-parse: deps peer
	tclsh bench/parse.tcl

check: merge map
	signoff run signoff/asap7.toml

histograms: deps
	$(APPLYSIGMA) histograms -signoff build/signoff/asap7 -out build/histograms

clean:
	rm -rf build
