# Layout and sign-off of the whole bank (included by the main Makefile; PY, BUILD from there).
# Outputs under $(BUILD)/bank/: <bank>.gds.gz (hierarchical, compressed), <bank>.cdl (LVS
# reference), drc_<bank>/, lvs_<bank>/, pex/<bank>.pex.spice, <bank>.lef.
# Other sizes: make bank-drc BANK_ARGS="--words 64 --bits 32 --no-stagger"
BANK_ARGS ?= --words 16 --bits 16
.PHONY: bank-gds bank-drc bank-lvs bank-pex lef bank-signoff

bank-gds: setup
	$(PY) -m zalvo.signoff.bank gds $(BANK_ARGS) --out $(BUILD)/bank

# Full kit deck (main + extra rules, no density), per-rule table; fails on any violation.
bank-drc: setup
	$(PY) -m zalvo.signoff.bank drc $(BANK_ARGS) --out $(BUILD)/bank

# Deep-mode LVS against zalvo.cells.bank.netlist(bank, "lvs"): circuits, sizes and ports.
bank-lvs: setup
	$(PY) -m zalvo.signoff.bank lvs $(BANK_ARGS) --out $(BUILD)/bank

# Magic extraction (C, hierarchical at the bitcell) -> $(BUILD)/bank/pex/<bank>.pex.spice
bank-pex: setup
	$(PY) -m zalvo.signoff.bank pex $(BANK_ARGS) --out $(BUILD)/bank

lef: setup
	$(PY) -m zalvo.views.lef $(BANK_ARGS) --out $(BUILD)/bank

bank-signoff: setup
	$(PY) -m zalvo.signoff.bank all $(BANK_ARGS) --out $(BUILD)/bank
