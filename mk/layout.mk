# Layout: the drawn group from the kit's PCells (layout/group.py), and its picture.
KLAYOUT      ?= klayout
PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: gds layout-png

gds: build/gds/group.gds

build/gds/group.gds: layout/group.py cells/group.sp cells/pixel.sp cells/ext.sp
	@mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/group.py

layout-png: build/gds/group.gds
	$(KLAYOUT) -zz -rd gds=$< -rd png=doc/group.png -r layout/picture.py

# flat-field offset of the extracted group, nominal sample (the row's 12 samples: add SAMPLES=12)
SAMPLES ?= 0
.PHONY: flat
flat: gds
	signoff sim signoff/group.toml flat --corner $(CORNER) --samples $(SAMPLES) -j 2
