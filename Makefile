# AGOLF: make test is what CI runs; make demo simulates the filter at typical.
# One target a bench, at one corner: make noise CORNER=ss_hot
CONFIG  := signoff/agolf.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := tune iip3 noise stb startup idd main offset \
           blk_opamp blk_opamp_cm blk_bias blk_capbank blk_tgate response

.PHONY: all test pytest signoff demo pending lock crossings plots blocks $(BENCHES)

all: test

# Build everything from source, the measurement tests, then the whole sign-off.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff/pending (open items, printed on every run)"
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run signoff/agolf_opamp.toml

# The filter at typical: the tester's search, then cut-off, gain and rejection.
demo:
	signoff sim $(CONFIG) tune --corner tt

# The datasheet's plot of the response at typical (schematic).
plots:
	signoff sim $(CONFIG) response --corner tt
	$(PYTHON) doc/plot_response.py

# Every block bench at the four corners, outside CI: the datasheet's block figures.
blocks:
	for c in tt ss_hot ss_cold ff_cold; do \
	  signoff sim $(CONFIG) blk_opamp blk_opamp_cm blk_bias blk_capbank blk_tgate --corner $$c || exit 1; \
	done

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

pending:
	@cat signoff/pending

lock:
	signoff lock

# The crossings the specification's ranges allow, outside CI: each block's
# shortest bench at slow and cold, and at fast and hot at low supply. The
# output is kept in doc/crossings.md with the date of the run.
crossings:
	signoff sim $(CONFIG) blk_opamp --corner ss_cold
	signoff sim $(CONFIG) blk_opamp --corner ff_cold --at temp=85 --at vdd=1.14
	signoff sim $(CONFIG) blk_bias --corner ss_cold
	signoff sim $(CONFIG) blk_bias --corner ff_cold --at temp=85 --at vdd=1.14
	signoff sim $(CONFIG) blk_capbank --corner ss_cold
	signoff sim $(CONFIG) blk_tgate --corner ss_cold
