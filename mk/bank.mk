# Layout, sign-off and views of the whole bank (included by the main Makefile; PY, ZALVO, BUILD
# from there). Outputs under $(BUILD)/bank/: <bank>.gds.gz (hierarchical, compressed), <bank>.cdl
# (LVS reference), drc_<bank>/, lvs_<bank>/, pex/<bank>.pex.spice, <bank>.lef.
# Other sizes: make bank-drc BANK_ARGS="--words 64 --bits 32 --no-stagger"
BANK_ARGS ?= --words 16 --bits 16
MACRO     := macros/zalvo_sram_16x16
.PHONY: bank bank-gds bank-drc bank-lvs bank-pex lef bank-signoff bank-bounce bank-march bank-march-rc bank-sense macro

# The 16x16 bank: DRC, LVS, extraction, supply bounce, the access on the RC extraction at the
# slow corners and the sense timing (the datasheet's tables), then every view (its
# characterization runs the march and the clock-to-DOUT tables on the trimmed RC extraction at
# the four Liberty corners, the march corners among them).
bank: bank-signoff bank-bounce bank-march-rc bank-sense macro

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

# The march alone on the trimmed extracted bank, at SS 2.0 V 125 C and FF 3.6 V -40 C.
bank-march: setup
	$(ZALVO) bank march --view extracted $(BANK_ARGS)

# The access on the trimmed RC extraction at the corners where the read path is slowest (short
# march), and SAE against the sense of a read 0 there and under mismatch (40 samples).
SLOW_CORNERS = $(shell $(PY) -c 'from zalvo.benches.run_bank import SLOW_CORNERS; print(SLOW_CORNERS)')
bank-march-rc: setup
	$(ZALVO) bank march --view extracted --rc --short --corners $(SLOW_CORNERS) $(BANK_ARGS)

bank-sense: setup
	$(ZALVO) bank sense
	$(ZALVO) bank sense --mc 40

# Supply bounce of the 16x16 at the four Liberty corners: the datasheet's bounce table and the
# stagger cost in the Liberty's minimum period come from it.
bank-bounce: setup
	$(ZALVO) bounce --words 16 --bits 16 \
	    --corners ff_3.6V_-40C,ff_3.6V_125C,tt_3.3V_27C,ss_2.0V_125C

# The committed views of the 16x16 bank (the GDS in it is ignored by git).
macro: setup
	$(ZALVO) generate --words 16 --bits 16 --out $(MACRO)
