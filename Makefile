# gwaun-mdll

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/mdll.toml
CORNER ?= tt

.PHONY: test unit signoff demo tables closure bands loop clean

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

bands loop:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
