# Tacora: resistorless temperature sensor on IHP SG13G2.
#   make          the main job: the whole circuit with its sequencer at the typical corner (0, 27, 70 C),
#                 printing its periods, counts and reading (signoff sim ... convert --corner tt)
#   make test     the tests: pytest, then `signoff run` on every configuration in signoff/
#   make gmid     gm/ID tables of the kit's sg13_lv devices into build/gmid/
#   make matching each device group's share of tacora_sense's mismatch spread into build/matching/
#   make rtl      the sequencer for ngspice's d_cosim into build/rtl/
#   make crossings  the shortest benches at the crossings of the ranges, outside CI
#   make layout   tacora_sense drawn into build/layout/tacora_sense.gds, with its rule measurements
#   make flow     the sequencer through the kit's OpenROAD flow into build/flow/, printing violations and slack
#   make nominal  the model's periods at tt into model/nominal_periods.csv, which the rtl bench reads
#   make datasheet  the datasheet's curves into doc/ (model at three corners with 40 samples, convert at tt)
#   make bench B=sense C=slow_cold   one bench at one corner while designing
PYTHON ?= python3
SIGNOFF ?= signoff
B ?= core
C ?= tt

include mk/gmid.mk
include mk/rtl.mk
include mk/layout.mk
include mk/crossings.mk

.PHONY: all main test pytest signoff bench matching flow nominal datasheet clean
.DEFAULT_GOAL := main

main: rtl layout
	$(SIGNOFF) sim signoff/tacora.toml convert --corner tt

pytest: rtl
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ but the locked limits files; the last line of each run is its verdict.
signoff: rtl layout
	@set -e; for f in signoff/*.toml; do \
	  case $$f in *.limits.toml) ;; *) echo "== signoff run $$f"; $(SIGNOFF) run $$f ;; esac; \
	done

test: pytest signoff

bench: rtl layout
	$(SIGNOFF) sim signoff/tacora.toml $(B) --corner $(C)

nominal: layout
	$(SIGNOFF) sim signoff/tacora.toml model --corner tt --samples 0 --out build/nominal
	$(PYTHON) -m model.nominal build/nominal/spec/model/tt/command.log > model/nominal_periods.csv

DATASHEET_RUNS := build/datasheet
datasheet: rtl layout
	@set -e; for c in tt slow_cold fast_hot; do \
	  $(SIGNOFF) sim signoff/tacora.toml model --corner $$c --samples 0 --out $(DATASHEET_RUNS)/model_$$c; \
	  $(SIGNOFF) sim signoff/tacora.toml model --corner $$c --samples 40 -j 4 --out $(DATASHEET_RUNS)/model_mm_$$c; \
	done
	$(SIGNOFF) sim signoff/tacora.toml convert --corner tt --samples 0 --out $(DATASHEET_RUNS)/convert
	$(PYTHON) tools/datasheet.py $(DATASHEET_RUNS) doc

matching:
	$(PYTHON) tools/matching.py --samples 20 -j 3 --out build/matching

flow:
	$(PYTHON) benches/flow.py build/flow

clean:
	rm -rf build
