# gm/ID tables of sg13_lv_nmos / sg13_lv_pmos (mos_tt; 0, 27, 70 C) for sizing.
# Included by the top Makefile; run alone with `make -f mk/gmid.mk gmid`.
PYTHON  ?= python3
NGSPICE ?= ngspice
GMID_DIR ?= build/gmid

.PHONY: gmid
gmid: $(GMID_DIR)/summary.csv

$(GMID_DIR)/summary.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --out $(GMID_DIR) --ngspice $(NGSPICE)
