# Clamp spread over mismatch and the crossings of the ranges, outside CI (doc/crossings.md).

# ---- CLAMP SPREAD (F15)
SPREAD_DIR     := build/clamp_spread
SPREAD_SAMPLES ?= 12

.PHONY: clamp_spread
clamp_spread:
	@mkdir -p build
	@rc=0; signoff sim $(CONFIG) clamp --corner ss_hot --samples $(SPREAD_SAMPLES) -j 2 \
	  --out $(SPREAD_DIR) > $(SPREAD_DIR).log 2>&1 || rc=$$?; cat $(SPREAD_DIR).log; \
	for i in $$(seq 1 $(SPREAD_SAMPLES)); do \
	  log=$(SPREAD_DIR)/spec/clamp/ss_hot_sample_$$i/run.log; \
	  if test -f $$log; then \
	    printf 'sample %s: %s\n' $$i "$$(grep -E '^[a-z0-9_]+ = ' $$log | tr '\n' ' ')"; \
	  else echo "sample $$i: no run log"; rc=1; fi; \
	done > $(SPREAD_DIR)/samples.txt; cat $(SPREAD_DIR)/samples.txt; exit $$rc

# ---- CROSSINGS
# Corners the locked limits do not hold, in a configuration of their own under build/ so that
# `make signoff` never runs it. A run that misses a row is a recorded result; a run that
# prints no figure fails the target. trim and vga_gain are left out for their CPU time.
XC_DIR     := build/crossings
XC_CONFIG  := $(XC_DIR)/crossings.toml
XC_BENCHES ?= comp ls_rst bias_start tsrc clamp pixel_write tie vga_loop pixel_droop
XC_CORNERS ?= xc_ss_cold xc_ff_hot_lo xc_ss_rcbcs xc_ff_rcwcs
XC_JOBS    ?= 2

define XC_TOML
include = "$(CONFIG)"

# slow and cold, low supply
[[corner]]
name = "xc_ss_cold"
process = "ss"
vdd = 3.0
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddl = 1.08}

# fast and hot at low supply
[[corner]]
name = "xc_ff_hot_lo"
process = "ff"
vdd = 3.0
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddl = 1.08}

# slow transistors, fast passives (ss_hot supply and temperature)
[[corner]]
name = "xc_ss_rcbcs"
process = "ss"
vdd = 3.0
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddl = 1.08}

# fast transistors, slow passives (ff_cold supply and temperature)
[[corner]]
name = "xc_ff_rcwcs"
process = "ff"
vdd = 3.6
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddl = 1.32}
endef

.PHONY: crossings crossings-config
crossings-config:
	$(shell mkdir -p $(XC_DIR))$(file >$(XC_CONFIG),$(XC_TOML))
	signoff validate $(XC_CONFIG)

crossings: crossings-config
	@for b in $(XC_BENCHES); do for c in $(XC_CORNERS); do echo "$$b $$c"; done; done | \
	  xargs -P $(XC_JOBS) -n 2 sh -c 'signoff sim $(XC_CONFIG) $$0 --corner $$1 -j 1 \
	    --out $(XC_DIR)/$$0.$$1 > $(XC_DIR)/$$0.$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@rc=0; for b in $(XC_BENCHES); do for c in $(XC_CORNERS); do \
	  log=$(XC_DIR)/$$b.$$c.log; echo "== $$b $$c"; \
	  grep -E '^(row |[a-z_0-9]+ [a-z_0-9]+: )' $$log || { echo "no figures"; tail -3 $$log; rc=1; }; \
	done; done > $(XC_DIR)/summary.txt; cat $(XC_DIR)/summary.txt; exit $$rc
