# Bectra column pair: build, benches and tests.
#   make            builds what the benches need (the readout logic for d_cosim)
#   make demo       the whole column pair at typical, in I, T and C modes (bench whole3)
#   make scenes     regenerates the scene files (benches/gen, tests/cases) from benches/scenes.py
#   make test       the project's own tests: measurement code, logic bench
#   make signoff    signoff run on every configuration in signoff/
#   make <bench>    one bench at typical through signoff sim (e.g. make vga_gain)
CONFIG  ?= signoff/bectra.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all build demo test pytest signoff scenes clean
all: build

include mk/*.mk

build: rtl-cosim

demo: build
	signoff sim $(CONFIG) whole3 --corner tt

scenes:
	$(PYTHON) benches/scenes.py

pytest:
	$(PYTHON) -m pytest -q tests

test: build pytest logic-test

signoff: build
	@for c in signoff/*.toml; do case $$c in *.limits.toml|*/work-*) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

BENCHES = whole3 whole_c offset trim vga_gain vga_loop bias_start noise seq tie pixel_write ls_rst clamp comp tsrc logic
.PHONY: $(BENCHES)
$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
