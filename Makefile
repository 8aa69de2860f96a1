SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CORNERS := tt_0p70v_25c tt_0p50v_25c
# the cells that CI characterises afresh and compares with the committed files
SAMPLE := INVx8_ASAP7_75t_R BUFx4_ASAP7_75t_R NAND2xp33_ASAP7_75t_R
JOBS ?= 2

# abc hangs where TMPDIR is long
export TMPDIR := /tmp
APPLYSIGMA := tclsh bin/applysigma

.PHONY: lib sample merge map test check clean

lib:
	for corner in $(CORNERS); do \
	    $(APPLYSIGMA) characterise -corner $$corner -out liberty -jobs $(JOBS); \
	done

sample:
	for corner in $(CORNERS); do \
	    $(APPLYSIGMA) characterise -corner $$corner -cells "$(SAMPLE)" -out build/liberty -jobs $(JOBS); \
	done

merge:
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

test:
	tclsh tests/all.tcl

check: merge map
	signoff run signoff/asap7.toml

clean:
	rm -rf build
