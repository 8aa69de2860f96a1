SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CORNERS := tt_0p70v_25c tt_0p50v_25c
# the cells that CI characterises afresh and compares with the committed files
SAMPLE := INVx8_ASAP7_75t_R BUFx4_ASAP7_75t_R NAND2xp33_ASAP7_75t_R
JOBS ?= 2

# abc hangs where TMPDIR is long
export TMPDIR := /tmp
APPLYSIGMA := tclsh bin/applysigma

.PHONY: help deps lib sample merge map test check clean

# a bare make only prints the targets, because lib rewrites committed files
help:
	@echo "make test     the tcltest suite"
	@echo "make lib      characterise every cell of spec/cells.tcl into liberty/ (rewrites committed files)"
	@echo "make sample   characterise the CI sample into build/liberty/"
	@echo "make merge    join each corner's files into build/lib/CORNER/"
	@echo "make map      map designs/cmp4.v onto each joined library"
	@echo "make check    merge, map and signoff run signoff/asap7.toml"
	@echo "JOBS=N sets the ngspice runs at once (default $(JOBS))"

# Tcl and tcllib from Debian where missing; the kit, ngspice, Yosys, OpenSTA
# and signoff come with the machine's image
deps:
	@if ! echo 'package require cmdline; package require json; package require tcltest' | tclsh >/dev/null 2>&1; then \
	    apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q tcl8.6 tcllib; \
	fi

lib: deps
	for corner in $(CORNERS); do \
	    $(APPLYSIGMA) characterise -corner $$corner -out liberty -build build/runs/lib -jobs $(JOBS); \
	done

sample: deps
	for corner in $(CORNERS); do \
	    $(APPLYSIGMA) characterise -corner $$corner -cells "$(SAMPLE)" -out build/liberty \
	        -build build/runs/sample -jobs $(JOBS); \
	done

merge: deps
	for corner in $(CORNERS); do \
	    $(APPLYSIGMA) join -dir liberty/$$corner -out build/lib/$$corner/applysigma_asap7_$$corner.lib; \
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

test: deps
	tclsh tests/all.tcl

check: merge map
	signoff run signoff/asap7.toml

clean:
	rm -rf build
