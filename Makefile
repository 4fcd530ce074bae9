# gwaun-mdll

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/mdll.toml
CORNER ?= tt

.PHONY: test unit signoff demo tables closure bands loop loop-full model logic clean dr1 dr2 dr5 curves

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

demo:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff doc/lock_transient.png

tables:
	$(PYTHON) sizing/make_tables.py

closure:
	$(PYTHON) benches/closure.py --corner $(CORNER) --standin "$(STANDIN)"

bands loop model:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# Whole 45-cycle transistor loop, about an hour a corner
loop-full:
	$(SIGNOFF) sim benches/loop_full.toml loop_full --corner $(CORNER)

# Logic in Icarus around the plant model
logic:
	$(PYTHON) benches/logic.py

clean:
	rm -rf build

# Recorded runs of the design review cases
dr5:
	rm -rf build/dr5 && mkdir -p build/dr5/tree
	git ls-files -z | xargs -0 cp --parents -t build/dr5/tree
	cd build/dr5/tree && patch -p1 < $(CURDIR)/tests/faults/en_low.patch
	cd build/dr5/tree && $(PYTHON) benches/closure.py --corner tt --folder ../run | tee ../result.txt

dr1:
	mkdir -p build/dr1
	$(PYTHON) benches/closure.py --corner tt --bench dr1 --folder build/dr1 | tee build/dr1/result.txt

curves:
	$(PYTHON) benches/closure.py --corner tt --bench curves --folder build/curves

dr2:
	$(PYTHON) benches/closure.py --corner tt --step-ps 20 --cycles 25 --step-cycle 12 --folder build/dr2/late
	$(PYTHON) benches/closure.py --corner tt --step-ps -20 --cycles 25 --step-cycle 12 --folder build/dr2/early
	$(PYTHON) benches/dr2.py --first 11 build/dr2/late/tt/transistors/loop.raw | tee build/dr2/result.txt
	$(PYTHON) benches/dr2.py --first 11 build/dr2/early/tt/transistors/loop.raw | tee -a build/dr2/result.txt
