KITS := sky130 sg13g2
CELLS := sice_bias sice_rcdcomp sice_rcd sice_tile sice_dyncomp
KPEX_VERSION := 0.6.12

.PHONY: all test pytest klayout-lvs signoff signoff-sky130 signoff-sg13g2 clean tools $(KITS) pex

all: $(KITS) pex

# Python environments
# PYTHON and KPEX_EXE, from the command line or the environment, replace .venv and .venv-kpex. Both are exported,
# so that the makes started by the tests and by signoff's fault copies use these environments and make none.
ifeq ($(origin PYTHON),undefined)
PYTHON := $(CURDIR)/.venv/bin/python
PYTHON_ENV := .venv/.stamp

# signoff's post scripts call python3 by name, so .venv/bin comes first on PATH for every recipe
export PATH := $(CURDIR)/.venv/bin:$(PATH)
endif
export PYTHON

KPEX_STAMP := .venv-kpex/klayout-pex-$(KPEX_VERSION)
ifeq ($(origin KPEX_EXE),undefined)
KPEX_EXE := $(CURDIR)/.venv-kpex/bin/kpex
KPEX_ENV := $(KPEX_STAMP)
endif
export KPEX_EXE

# pyenv's python3.12 shim is on PATH even when pyenv selects another version, and then it fails, so each candidate
# must run and say 3.12.
PYTHON312_CANDIDATES = $(shell command -v python3.12) $(wildcard /root/.pyenv/versions/3.12*/bin/python)
PYTHON312 = $(firstword $(foreach candidate,$(PYTHON312_CANDIDATES),$(shell $(candidate) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null && echo $(candidate))))

# Tools the machine must have
tools:
	@missing=""; \
	add() { missing="$${missing:+$$missing, }$$1"; }; \
	for tool in ngspice magic netgen klayout signoff patch rsync; do \
		command -v $$tool >/dev/null || add $$tool; \
	done; \
	if [ -n "$(PYTHON_ENV)" ]; then \
		python3 -c 'import sys; sys.exit(sys.version_info < (3, 11))' 2>/dev/null || add "python3 of 3.11 or later"; \
	fi; \
	$(if $(KPEX_ENV),[ -n "$(PYTHON312)" ] || add "Python 3.12 for klayout-pex";) \
	[ -n "$$PDK_ROOT" ] && [ -d "$$PDK_ROOT/sky130A" ] && [ -d "$$PDK_ROOT/ihp-sg13g2" ] || \
		add "PDK_ROOT with sky130A and ihp-sg13g2"; \
	[ -n "$$PYTHON_EXE" ] && "$$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null || add "PYTHON_EXE with klayout.db"; \
	if [ -n "$$missing" ]; then echo "missing: $$missing" >&2; exit 1; fi

# pip keeps no cache, because HOME may be empty or read-only
.venv/.stamp $(KPEX_STAMP): export PIP_NO_CACHE_DIR := 1
.venv/.stamp $(KPEX_STAMP): export PIP_DISABLE_PIP_VERSION_CHECK := 1

.venv/.stamp: pyproject.toml | tools
	test -x .venv/bin/python || python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[test]'
	.venv/bin/python -c 'import klayout.db, gdstk, scipy, pytest'
	touch $@

# klayout-pex installs only on Python 3.12, so it gets an environment of its own
$(KPEX_STAMP): | tools
	test -x .venv-kpex/bin/python || $(PYTHON312) -m venv .venv-kpex
	.venv-kpex/bin/pip install --quiet klayout-pex==$(KPEX_VERSION)
	.venv-kpex/bin/kpex --version
	touch $@

# Layouts and netlists
$(KITS): $(PYTHON_ENV) | tools
	$(PYTHON) -m demandbias build --kit $@

# A cell that klayout-pex cannot extract stops the build
pex: sg13g2 $(KPEX_ENV) | tools
	$(PYTHON) -m demandbias.pex --kit sg13g2 $(CELLS)

# Tests and sign-off
test: pytest klayout-lvs signoff

pytest: $(PYTHON_ENV) $(KPEX_ENV) | tools
	$(PYTHON) -m pytest -q tests

klayout-lvs: $(PYTHON_ENV) | tools
	$(PYTHON) -m demandbias.klayout_lvs $(CELLS)

# Both configurations run side by side; each one's report is printed whole once both have ended.
signoff: $(PYTHON_ENV) $(KPEX_ENV) | tools
	@mkdir -p build; status=0; \
	signoff run signoff/sice_tile_sky130.toml > build/signoff_sky130.out 2>&1 & sky130=$$!; \
	signoff run signoff/sice_tile_sg13g2.toml > build/signoff_sg13g2.out 2>&1 & sg13g2=$$!; \
	wait $$sky130 || status=1; wait $$sg13g2 || status=1; \
	cat build/signoff_sky130.out build/signoff_sg13g2.out; exit $$status

signoff-sky130: $(PYTHON_ENV) | tools
	signoff run signoff/sice_tile_sky130.toml

signoff-sg13g2: $(PYTHON_ENV) $(KPEX_ENV) | tools
	signoff run signoff/sice_tile_sg13g2.toml

clean:
	rm -rf build
