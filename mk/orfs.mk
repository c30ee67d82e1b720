# The macro in a digital flow (examples/orfs): OpenROAD-flow-scripts on ihp-sg13g2, synth..finish,
# then the checks (pins on tracks, 0 route violations, supplies connected, KLayout DRC with only the
# density rules of an unfilled tile failing). Outputs under $(BUILD)/orfs/<size>/.
#   make orfs-example                     # the committed 16x16 views
#   make orfs-example ORFS_MACRO=64x32    # the 64x32 views (make macro-64x32 first)
ORFS_MACRO ?= 16x16
.PHONY: orfs-example macro-64x32

orfs-example: setup
	$(PY) -m zalvo.signoff.orfs --macro $(ORFS_MACRO)

# The views of the 64x32 bank (characterized on its own trimmed extracted layout), the
# largest variant beside the 16x16 for a digital flow (the GDS in it is ignored by git).
macro-64x32: setup
	$(ZALVO) generate --words 64 --bits 32 --out macros/zalvo_sram_64x32
