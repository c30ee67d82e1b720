# Supply bounce (docs/bounce.md): the trimmed extracted bank behind 1 nH pins at FF 3.6 V, both
# temperatures; stagger on and off; the bounce-against-bits sweep; reports/bounce.md.
# Other sizes: make bounce BOUNCE_ARGS="--words 8 --bits 32"
BOUNCE_ARGS ?= --words 16 --bits 16
.PHONY: bounce bounce-report

bounce: setup
	$(ZALVO) bounce $(BOUNCE_ARGS) --sweep
	$(ZALVO) bounce $(BOUNCE_ARGS) --no-stagger --corners ff_3.6V_-40C
	$(ZALVO) bounce --report reports

bounce-report: setup
	$(ZALVO) bounce --report reports
