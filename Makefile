# ------------------------------------------------------------------------------
# Makefile
# The README's commands; `make test` is the test command
# ------------------------------------------------------------------------------
PYTHON ?= python3
DESIGN ?= designs/mixer.toml
export PDK_ROOT ?= /opt/pdk
# The package is run from this tree's src/, so that a copy of the project (signoff's faults) runs its own code.
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: install design emit views test pytest signoff bench-model fits lone crossings

install:
	$(PYTHON) -m pip install -q -e ".[test]"

# Write the views of the design into build/ and print the cell's figures.
emit:
	rm -rf build/cells build/gds build/lef
	$(PYTHON) -m pickmixbias.cli emit $(DESIGN) --out build

# Refresh the committed small views (cells/, lef/) from build/; signoff's [[rebuilt]] holds them equal.
views: emit
	cp build/cells/mixer.spice build/cells/mixer.bench.spice cells/
	cp build/lef/mixer.lef lef/

design: install emit

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: emit
	signoff run signoff/mixer.toml

# Time a 100 x 100 (A_L, V_b) map of both models on the test fixture; a benchmark, not a test.
bench-model:
	$(PYTHON) -m pickmixbias.cli map tests/cases/model_fixture.toml --points 100

# Fit the model to ngspice runs of the design's core (eight units of Nx = 1) at each HBT corner and
# temperature; writes data/fits/npn13g2_nx1x8_CORNER_TEMP.toml (TEMP as 27c, m40c, 85c)
FIT_NX ?= 1
FIT_UNITS ?= 8
FIT_CORNERS ?= typ bcs wcs
FIT_TEMPS ?= -40 27 85
FIT_WORKERS ?= 4
fits:
	for temp in $(FIT_TEMPS); do for corner in $(FIT_CORNERS); do \
	  $(PYTHON) -m pickmixbias.cli fit --corner $$corner --temp $$temp --nx $(FIT_NX) --units $(FIT_UNITS) \
	    --workers $(FIT_WORKERS) || exit 1; \
	done; done

# The model against ngspice transients of the lone device of each fit (docs/study.md, section 1).
lone:
	for temp in $(FIT_TEMPS); do for corner in $(FIT_CORNERS); do \
	  tag=$$(echo $$temp | sed 's/^-/m/; s/\./p/')c; \
	  $(PYTHON) -m pickmixbias.cli lone data/fits/npn13g2_nx$(FIT_NX)x$(FIT_UNITS)_$${corner}_$$tag.toml \
	    --workers $(FIT_WORKERS) || exit 1; \
	done; done

# conv and loop at the crossings of the operating range, on the extracted netlist; not part of CI.
# loop_worst is a corner of signoff/mixer.toml, the others of signoff/crossings.toml.
CROSSINGS_COLD ?= wcs_cold,wcs_cold_1v2,hbt_bcs_rc_wcs_cold,hbt_wcs_rc_bcs_cold,loop_worst
CROSSINGS_HOT  ?= bcs_hot,hbt_bcs_rc_wcs_hot,hbt_wcs_rc_bcs_hot
crossings: emit
	rm -rf build/crossings
	signoff sim signoff/crossings.toml conv loop --corner $(CROSSINGS_COLD) --at temp=-40 --samples 0 --out build/crossings/cold | tee build/crossings.cold.txt
	signoff sim signoff/crossings.toml conv loop --corner $(CROSSINGS_HOT) --at temp=85 --samples 0 --out build/crossings/hot | tee build/crossings.hot.txt
	$(PYTHON) -m pickmixbias.crossings build/crossings > build/crossings.md
	cat build/crossings.md
