# Bectra column pair: build, benches and tests.
#   make            builds what the benches need (the readout logic for d_cosim)
#   make demo       the whole column pair at typical, in I, T and C modes (bench whole3)
#   make scenes     regenerates the scene files (benches/gen, tests/cases) from benches/scenes.py
#   make test       the project's own tests: measurement code, logic bench
#   make signoff    signoff run on every configuration in signoff/
#   make <bench>    one bench at typical through signoff sim (e.g. make vga_gain); the long
#                   whole-pair benches (whole3, whole_c, seq, offset) run from benches/long.toml
CONFIG  ?= signoff/bectra.toml
CORNER  ?= tt
# the system's Python 3 with Debian's pytest (installed by `make test` when missing)
PYTHON  ?= /usr/bin/python3

.PHONY: all build demo test pytest pytest-setup signoff scenes clean
all: build

include mk/*.mk

build: rtl-cosim

LONG    ?= benches/long.toml

demo: build
	signoff sim $(LONG) whole3 --corner tt

scenes:
	$(PYTHON) benches/scenes.py

pytest-setup:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || \
	  { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-pytest >/dev/null; }

pytest: pytest-setup
	$(PYTHON) -m pytest -q tests

test: build pytest logic-test

signoff: build
	@for c in signoff/*.toml; do case $$c in *.limits.toml|*/work-*) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

BENCHES = trim vga_gain vga_loop bias_start noise tie pixel_write ls_rst clamp comp tsrc logic
LONG_BENCHES = whole3 whole_c seq offset
.PHONY: $(BENCHES) $(LONG_BENCHES)
$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)
# long benches (tens of minutes a corner), outside CI: benches/long.toml
$(LONG_BENCHES): build
	signoff sim $(LONG) $@ --corner $(CORNER)

clean:
	rm -rf build
