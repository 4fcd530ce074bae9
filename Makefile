# gwaun-mdll

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/mdll.toml
CORNER ?= tt

.PHONY: test unit signoff demo tables bands loop loop-full model tracking logic clean dr1 dr2 dr5 curves injection wires mismatch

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

bands loop model tracking:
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
REVIEW = benches/review.toml

dr5:
	rm -rf build/dr5 && mkdir -p build/dr5/tree
	git ls-files -z | xargs -0 cp --parents -t build/dr5/tree
	cd build/dr5/tree && patch -p1 < $(CURDIR)/tests/faults/en_low.patch
	cd build/dr5/tree && $(SIGNOFF) sim $(CONFIG) loop --corner tt --out ../run | tee ../result.txt

dr1 dr2:
	mkdir -p build && $(SIGNOFF) sim $(REVIEW) $@ --corner $(CORNER) --out build/$@ | tee build/$@.txt

curves:
	mkdir -p build && $(SIGNOFF) sim $(REVIEW) curves --corner tt --out build/curves | tee build/curves.txt

# Realigned ring at its lock point, DUTY=0.4 for another reference duty
DUTY ?= 0.5
injection:
	mkdir -p build && $(SIGNOFF) sim $(REVIEW) injection --corner $(CORNER) -D duty=$(DUTY) --out build/injection-$(CORNER) | tee build/injection-$(CORNER).txt

# Every bench at every corner with wscale 1 and 2, then doc/wire_loads.md; about four CPU-hours, JOBS=8 for more at once
JOBS ?= 4
wires:
	$(PYTHON) benches/wires.py --jobs $(JOBS) --signoff $(SIGNOFF)

# Phase spacing and static phase error over 20 mismatch seeds at every corner, SEEDS=40 for more
SEEDS ?= 20
mismatch:
	mkdir -p build && $(SIGNOFF) sim $(CONFIG) phases spe --corner tt,ss,ff -D seeds=$(SEEDS) --out build/mismatch | tee build/mismatch.txt
