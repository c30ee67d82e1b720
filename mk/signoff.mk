# Layout and sign-off of the bitcell (included by the main Makefile; PY, BUILD from there).
# Outputs under $(BUILD)/: layout/ (GDS, netlists, picture), signoff/{drc,lvs}/, pex/.
# The planted faults the sign-off must catch are tests (tests/faults/, `make test`).
.PHONY: gds drc lvs pex layout-picture signoff

gds: setup
	$(PY) -m zalvo.layout --out $(BUILD)/layout

# Full kit deck (main + extra rules, no density) on the 2x2 tile; per-rule table, fails on any violation.
drc: setup
	$(PY) -m zalvo.signoff.drc

# Deep-mode LVS of the tile and of the single cell against netlists written from the description.
lvs: setup
	$(PY) -m zalvo.signoff.lvs
	$(PY) -m zalvo.signoff.lvs --cell

# Magic R+C extraction -> $(BUILD)/pex/zalvo_bitcell8t.pex.spice (+ _split), checked in ngspice at TT.
pex: setup
	$(PY) -m zalvo.signoff.pex --check

# The committed cell picture (small PNG).
layout-picture: setup
	$(PY) -m zalvo.layout --out $(BUILD)/layout --png reports/bitcell_layout.png

signoff: drc lvs pex
