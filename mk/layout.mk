# tacora_sense drawn with the kit's PCells into build/layout/tacora_sense.gds, with its rule measurements.
# Included by the top Makefile; run alone with `make -f mk/layout.mk layout`.
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
LAYOUT_DIR ?= build/layout

.PHONY: layout layout-picture

# Always redrawn: it takes seconds, and a changed script must never meet an older GDS.
layout:
	mkdir -p $(LAYOUT_DIR)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz \
	  -rd out=$(LAYOUT_DIR)/tacora_sense.gds -r layout/tacora_sense.py

layout-picture: layout
	mkdir -p doc
	$(KLAYOUT) -zz -rd gds=$(LAYOUT_DIR)/tacora_sense.gds -rd png=doc/tacora_sense_layout.png \
	  -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -r layout/picture.py
