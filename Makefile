PYTHON ?= python3
KITS := sky130 sg13g2
CELLS := sice_bias sice_rcdcomp sice_rcd sice_tile

.PHONY: all test pytest klayout-lvs signoff signoff-sky130 signoff-sg13g2 clean $(KITS) pex

all: $(KITS) pex

$(KITS):
	$(PYTHON) -m demandbias build --kit $@

# klayout-pex runs from its own Python 3.12 environment; a cell that it cannot extract stops the build
pex: sg13g2
	$(PYTHON) -m demandbias.pex --kit sg13g2 $(CELLS)

test: pytest klayout-lvs signoff

pytest:
	$(PYTHON) -m pytest -q tests

klayout-lvs:
	$(PYTHON) -m demandbias.klayout_lvs $(CELLS)

# Both configurations run side by side; each one's report is printed whole once both have ended.
signoff:
	@mkdir -p build; status=0; \
	signoff run signoff/sice_tile_sky130.toml > build/signoff_sky130.out 2>&1 & sky130=$$!; \
	signoff run signoff/sice_tile_sg13g2.toml > build/signoff_sg13g2.out 2>&1 & sg13g2=$$!; \
	wait $$sky130 || status=1; wait $$sg13g2 || status=1; \
	cat build/signoff_sky130.out build/signoff_sg13g2.out; exit $$status

signoff-sky130:
	signoff run signoff/sice_tile_sky130.toml

signoff-sg13g2:
	signoff run signoff/sice_tile_sg13g2.toml

clean:
	rm -rf build
