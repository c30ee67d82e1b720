# WWL glitch critical curves W(H) (zalvo/benches/glitch.py): `make glitch-ci` at the four CI
# corners writes reports/glitch.md, glitch_wh.png and glitch_ci.csv; `make glitch` runs the full
# 45-corner PVT grid after glitch-ci and adds the grid to the report.
.PHONY: glitch glitch-ci

glitch-ci: setup
	$(PY) -m zalvo.benches.glitch --corners ci --build $(BUILD)

glitch: glitch-ci
	$(PY) -m zalvo.benches.glitch --corners grid --build $(BUILD)
