PYTHON ?= python3
CORNER ?= typical
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

.PHONY: test tables loop tuning trim-spread bands core crossings-vco signoff signoff-loop clean

test:
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) -m scripts.gmid_tables --out build/tables

loop:
	$(PYTHON) -m fabclk.loop --corner $(CORNER)

tuning:
	$(PYTHON) -m scripts.tuning_curves $(CORNER)

trim-spread:
	$(PYTHON) -m scripts.trim_spread --codes

bands:
	$(PYTHON) -m fabclk.bands --corner $(CORNER)

core:
	$(PYTHON) -m fabclk.core --corner $(CORNER)

crossings-vco:
	$(PYTHON) -m scripts.crossings_vco --bands

signoff:
	signoff run signoff/pll.toml

signoff-loop:
	signoff sim signoff/pll.toml loop --corner $(CORNER)

clean:
	rm -rf build
