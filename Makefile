# Bectra column pair: build, benches and tests.
#   make            builds what the benches need (the readout logic for d_cosim) and the drawn group
#   make gds        draws the group from layout/group.py into build/gds/group.gds
#   make demo       the whole column pair at typical, in I, T and C modes (bench whole3)
#   make scenes     regenerates the scene files (benches/gen, tests/cases) from benches/scenes.py
#   make test       the project's own tests: measurement code, logic bench
#   make signoff    signoff run on every configuration in signoff/
#   make <bench>    one bench at typical through signoff sim (e.g. make vga_gain, make whole_c);
#                   make whole_c, make seq and make offset run from benches/long.toml (too long for CI)
CONFIG  ?= signoff/bectra.toml
CORNER  ?= tt
# the system's Python 3 with Debian's pytest (installed by `make test` when missing)
PYTHON  ?= /usr/bin/python3

.PHONY: all build demo test pytest pytest-setup signoff scenes clean
all: build

include mk/*.mk

build: rtl-cosim gds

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

BENCHES = trim vga_gain vga_loop bias_start noise tie pixel_write \
          ls_rst clamp comp tsrc logic kick pixel_droop cds settle comp_kick trim_pair gain_col
LONG    ?= benches/long.toml
LONG_BENCHES = whole3 whole_c seq offset pd_cap l_floor
.PHONY: $(BENCHES) $(LONG_BENCHES)
$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)
$(LONG_BENCHES): build
	signoff sim $(LONG) $@ --corner $(CORNER)

clean:
	rm -rf build
