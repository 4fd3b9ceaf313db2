PYTHON ?= python3
KITS := sky130

.PHONY: all test pytest signoff clean $(KITS)

all: $(KITS)

$(KITS):
	$(PYTHON) -m demandbias build --kit $@

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/sice_tile_sky130.toml

clean:
	rm -rf build
