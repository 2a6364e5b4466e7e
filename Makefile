# ==============================================================================
# Makefile    build, test and sign off AVEL
# ==============================================================================

PYTHON  ?= python3
CONFIGS := primitives modulator bias

.PHONY: all views layouts check-rules check-voltages check-noise loop-report study-unitcap gmid study-ota ota-cells ladder-cell comp-cell report-ota check-cmfb crossings quant-crossings quant-loop lock test signoff gate png clean $(addprefix signoff-,$(CONFIGS))

# ---- layouts, LEF and symbols ------------------------------------------------

all: views

views:
	$(PYTHON) -m avel.build --out build

layouts:
	$(PYTHON) -m avel.build --out build --layouts-only

# ---- guard rings and dummies -------------------------------------------------

check-rules: layouts
	$(PYTHON) -m avel.checks.rules build/gds/*.gds

# ---- device voltages of the bootstrapped switch --------------------------------
# simulates the schematic, so nothing needs to be built first

check-voltages:
	$(PYTHON) -m avel.checks.stress

# ---- sampled noise against kT/C ----------------------------------------------

check-noise:
	$(PYTHON) -m avel.model.noise --unit $$($(PYTHON) -c "from avel import sizing; print(sizing.unit_size())") \
	  --corners tt,ss_hot --out build/noise

# ---- loop model and unit capacitor study -------------------------------------

loop-report:
	$(PYTHON) -m avel.model.loop --bench

study-unitcap:
	rm -rf build/unitcap
	$(PYTHON) -m avel.sizing.unitcap --out build/unitcap --workers 2

# ---- OTA sizing --------------------------------------------------------------
# the study writes sizing/ota.toml, and ota-cells writes both schematics from it

gmid:
	$(PYTHON) -m avel.sizing.gmid

study-ota:
	rm -rf build/ota_study
	$(PYTHON) -m avel.sizing.ota_study --out build/ota_study --workers 4
	$(PYTHON) -m avel.blocks.ota

ota-cells:
	$(PYTHON) -m avel.blocks.ota

# ---- threshold ladder --------------------------------------------------------
# the schematic follows the decoupling unit counts in avel/blocks/ladder.py

ladder-cell:
	$(PYTHON) -m avel.blocks.ladder

# ---- comparator --------------------------------------------------------------
# the schematic follows sizing/comp.toml

comp-cell:
	$(PYTHON) -m avel.blocks.comp

report-ota:
	$(PYTHON) -m avel.sizing.ota_report --out build/ota_report

# ---- AC gain of OTA1 against a ramp on the clocked CMFB ----------------------

check-cmfb:
	$(PYTHON) -m avel.checks.cmfb_ramp --out build/cmfb_ramp

# ---- OTA1 at the crossings, outside CI ---------------------------------------
# NETLIST=build/extracted/avel_ota1.spice runs the extracted cell instead

crossings:
	rm -rf build/crossings
	$(PYTHON) -m avel.sizing.crossings --out build/crossings --netlist $(or $(NETLIST),cells/avel_ota1.spice)

# ---- quantizer at the crossings, outside CI ----------------------------------
# COMP=, LADDER= and OTA2= run extracted netlists instead of the schematics

quant-crossings:
	rm -rf build/quant_crossings
	$(PYTHON) -m avel.sizing.quant_crossings --out build/quant_crossings \
	  --comp $(or $(COMP),cells/avel_comp.spice) --ladder $(or $(LADDER),cells/avel_ladder.spice) \
	  --ota2 $(or $(OTA2),cells/avel_ota2.spice) --report build/quant_crossings/quant_crossings.rst

# ---- measured thresholds in the loop model, outside CI -----------------------
# reads the quant_thresholds logs of the modulator sign-off run

quant-loop:
	$(PYTHON) -m avel.sizing.quant_loop --out build/quant_loop/thresholds.rst

# ---- specification -----------------------------------------------------------
# the pending list is copied only once, since the project narrows its own copy

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	test -f signoff/pending || cp ../shared/lock/signoff/pending signoff/pending

# ---- tests -------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

# ---- sign-off ----------------------------------------------------------------

signoff: views
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	  $(PYTHON) -m avel.checks.gate build/signoff/$$config/report.json || status=1; \
	done; \
	exit $$status

$(addprefix signoff-,$(CONFIGS)): signoff-%: views
	signoff run signoff/$*.toml
	$(PYTHON) -m avel.checks.gate build/signoff/$*/report.json

# ---- pictures for review -----------------------------------------------------

png: views
	mkdir -p build/png
	for gds in build/gds/*.gds; do \
	  cell=$$(basename $$gds .gds); \
	  klayout -zz -rd gds=$$gds -rd png=build/png/$$cell.png -r avel/views/picture.py || exit 1; \
	done

clean:
	rm -rf build
