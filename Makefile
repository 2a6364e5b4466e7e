# ==============================================================================
# Makefile    build, test and sign off AVEL
# ==============================================================================

PYTHON  ?= python3
CONFIGS := primitives modulator bias
CELLS   := avel_fet_n avel_fet_p avel_fet_nlvt avel_ring_n

.PHONY: all views lock test signoff gate png clean $(addprefix signoff-,$(CONFIGS))

# ---- layouts, LEF and symbols ------------------------------------------------

all: views

views:
	$(PYTHON) -m avel.build --out build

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
	  $(PYTHON) -m avel.gate build/signoff/$$config/report.json || status=1; \
	done; \
	exit $$status

$(addprefix signoff-,$(CONFIGS)): signoff-%: views
	signoff run signoff/$*.toml
	$(PYTHON) -m avel.gate build/signoff/$*/report.json

# ---- pictures for review -----------------------------------------------------

png: views
	mkdir -p build/png
	for cell in $(CELLS); do \
	  $(PYTHON) -m avel.picture build/gds/$$cell.gds build/png/$$cell.png || exit 1; \
	done

clean:
	rm -rf build
