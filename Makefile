CONFIG  := signoff/agolf.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := tune iip3 noise stb startup idd main offset cosim iq_ac iq_function \
           blk_opamp blk_opamp_cm blk_atb response
COSIM_LIB    := build/cosim/agolf_ctrl_cosim.so
COSIM_RTL    := rtl/agolf_ctrl_cosim.sv rtl/agolf_ctrl.sv
COSIM_IQ_LIB := build/cosim/agolf_ctrl_iq_cosim.so
COSIM_IQ_RTL := rtl/agolf_ctrl_iq_cosim.sv rtl/agolf_ctrl.sv
VLNGGEN   := $(dir $(shell which ngspice))../share/ngspice/scripts/vlnggen

.PHONY: all test pytest signoff demo pending lock crossings plots blocks layout layout-plot bias tgate capbank netlist example tester $(BENCHES)

all: test

# CI
test: layout $(COSIM_LIB) $(COSIM_IQ_LIB) pytest example signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, and a failing one fails the target after the rest.
# The blocks' configurations are short, so they run beside the filter's, each
# into its own log, which is printed once the filter's run is done. A block run
# that leaves no exit status counts as failed.
FILTER_CONFIG := signoff/agolf.toml
BLOCK_CONFIGS := signoff/agolf_opamp.toml signoff/agolf_capbank.toml \
                 signoff/agolf_bias.toml signoff/agolf_tgate.toml
BLOCK_LOGS    := build/signoff-blocks
signoff:
	@echo "== signoff/pending (open items, printed on every run)"
	@cat signoff/pending
	@rm -rf $(BLOCK_LOGS) && mkdir -p $(BLOCK_LOGS)
	@status=0; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( echo "== signoff run $$config ($$(date +%T), beside $(FILTER_CONFIG))"; \
	    signoff run $$config; echo $$? > $(BLOCK_LOGS)/$$name.status ) > $(BLOCK_LOGS)/$$name.log 2>&1 & \
	done; \
	echo "== signoff run $(FILTER_CONFIG) ($$(date +%T))"; \
	signoff run $(FILTER_CONFIG) || status=1; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat $(BLOCK_LOGS)/$$name.log; \
	  test "$$(cat $(BLOCK_LOGS)/$$name.status 2>/dev/null)" = 0 || { echo "signoff: $$config failed"; status=1; }; \
	done; exit $$status

# LAYOUT
# Each drawn cell has its Magic script layout/CELL.tcl, which writes
# build/layout/CELL.gds; a script that stops on an error leaves no GDS, which
# fails the target. Cells with rppd resistors get their EXTBlock layer after.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := agolf_opamp agolf_capbank agolf_bias agolf_tgate
RPPD_CELLS   := agolf_opamp agolf_bias
layout:
	mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	  rm -f build/layout/$$cell.gds; \
	  echo "magic layout/$$cell.tcl"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
	  test -s build/layout/$$cell.gds || { cat build/layout/$$cell.log; echo "layout: no GDS for $$cell"; exit 1; }; \
	done
	@for cell in $(RPPD_CELLS); do \
	  klayout -zz -rd gds=build/layout/$$cell.gds -r layout/extblock.py || exit 1; \
	done

layout-plot: layout
	klayout -zz -r doc/plot_layout.py

# EXTRACTED NETLISTS
# signoff extract writes the netlists that the filter's rows simulate. Old copies
# are removed first, so a cell that is not written fails the target.
netlist: layout
	mkdir -p build/extracted
	rm -f $(LAYOUT_CELLS:%=build/extracted/%.spice)
	signoff extract $(CONFIG) $(LAYOUT_CELLS)
	@for cell in $(LAYOUT_CELLS); do \
	  grep -q "^\.subckt $$cell " build/extracted/$$cell.spice 2>/dev/null \
	    || { echo "netlist: no extracted netlist for $$cell"; exit 1; }; \
	done

# CONTROLLER FOR D_COSIM
# One library a wrapper: agolf_ctrl_cosim (CHANNELS = 1, the filter) and
# agolf_ctrl_iq_cosim (CHANNELS = 2, the I/Q pair), each built in its own folder.
# vlnggen names its library after the first .v source, and ours are .sv, so it
# writes '.so' and the library is renamed. It stops on a Verilator error without
# an exit code, so the library's presence is checked.
build/cosim/%.so:
	rm -rf build/cosim/$* $@
	mkdir -p build/cosim/$*
	cd build/cosim/$* && ngspice -b $(VLNGGEN) -- --top-module $* $(abspath $^) > vlnggen.log 2>&1
	@test -s build/cosim/$*/.so || (cat build/cosim/$*/vlnggen.log; echo "cosim: vlnggen wrote no library for $*"; exit 1)
	mv build/cosim/$*/.so $@

$(COSIM_LIB): $(COSIM_RTL)
$(COSIM_IQ_LIB): $(COSIM_IQ_RTL)

cosim main: $(COSIM_LIB)
iq_function: $(COSIM_IQ_LIB)

# TYPICAL RUNS
demo: layout
	signoff sim $(CONFIG) tune --corner tt --samples 0

# The integrator's example, plain ngspice in its own run folder. ngspice expands
# $PDK_ROOT in the deck's paths, so the kit must be there.
EXAMPLE_FIGURES := gain_100k_db fc_mhz rej_10m_db idd_ma
example: netlist
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice" \
	  || { echo "example: no IHP SG13G2 kit under PDK_ROOT ($(PDK_ROOT))"; exit 1; }
	rm -rf build/example
	mkdir -p build/example
	cd build/example && ngspice -b $(CURDIR)/examples/agolf_top_tt.sp > agolf_top_tt.log 2>&1 \
	  || { cat agolf_top_tt.log; echo "example: ngspice failed"; exit 1; }
	@for name in $(EXAMPLE_FIGURES); do \
	  grep -E "^$$name = [-+]?[0-9]" build/example/agolf_top_tt.log \
	    || { echo "example: no figure $$name in build/example/agolf_top_tt.log"; exit 1; }; \
	done

# The tester's read in test mode at typical, the same way: about four minutes.
TESTER_FIGURES := tone_atb_db tone_inp_db ratio_ac_db tone_atb_hiz_db tone_inp_hiz_db ratio_ac_hiz_db atb_100k_mv atb_1meg_mv ratio_tran_db settle_tone_us settle_frame_us
tester: netlist
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice" \
	  || { echo "tester: no IHP SG13G2 kit under PDK_ROOT ($(PDK_ROOT))"; exit 1; }
	rm -rf build/tester
	mkdir -p build/tester
	cd build/tester && ngspice -b $(CURDIR)/examples/agolf_top_tester_tt.sp > agolf_top_tester_tt.log 2>&1 \
	  || { cat agolf_top_tester_tt.log; echo "tester: ngspice failed"; exit 1; }
	cd build/tester && $(PYTHON) $(CURDIR)/examples/tester_post.py >> agolf_top_tester_tt.log
	@for name in $(TESTER_FIGURES); do \
	  grep -E "^$$name = [-+]?[0-9]" build/tester/agolf_top_tester_tt.log \
	    || { echo "tester: no figure $$name in build/tester/agolf_top_tester_tt.log"; exit 1; }; \
	done

plots:
	signoff sim $(CONFIG) response --corner tt --samples 0
	signoff sim $(CONFIG) iip3 --corner tt --samples 0
	$(PYTHON) doc/plot_response.py
	$(PYTHON) doc/plot_noise.py
	$(PYTHON) doc/plot_twotone.py

# OUTSIDE CI
CORNERS := tt,ss_hot,ss_cold,ff_cold
blocks: layout
	signoff sim $(CONFIG) blk_opamp blk_opamp_cm blk_atb --corner $(CORNERS)
	signoff sim signoff/agolf_capbank.toml capbank
	signoff sim signoff/agolf_bias.toml bias
	signoff sim signoff/agolf_tgate.toml tgate

# Figures recorded in doc/crossings.md. The passive crossings have their own
# corners in benches/crossings.toml, kept out of signoff/ because CI runs every
# configuration there.
crossings: layout
	signoff sim $(CONFIG) blk_opamp --corner ss_cold
	signoff sim $(CONFIG) blk_opamp --corner ff_cold --at temp=85 --at vdd=1.14
	signoff sim signoff/agolf_opamp.toml opamp_loop opamp_ratio --corner ff_cold --at temp=85 --at vdd=1.14
	signoff sim signoff/agolf_bias.toml bias --corner ff_cold --at temp=85 --at vdd=1.14
	signoff sim $(CONFIG) tune stb iip3 --corner ff_cold --at temp=85 --at vdd=1.14 --samples 0
	signoff sim $(CONFIG) offset --corner ff_cold --at temp=85 --at vdd=1.14 --samples 20
	for c in ss_bcs_cold ff_wcs_hot; do \
	  signoff sim benches/crossings.toml tune stb iip3 blk_opamp opamp_loop opamp_ratio bias capbank tgate --corner $$c \
	    --out build/signoff/crossings.$$c || exit 1; \
	done

# ONE BENCH AT ONE CORNER (make noise CORNER=ss_hot)
# The mismatch rows' samples run only in CI.
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# The bank, the bias and the test switch alone, each in its own configuration at
# the corners of its rows, which take seconds.
capbank bias tgate: layout
	signoff sim signoff/agolf_$@.toml $@

# CONTROLLER
# Both benches have no corner; signoff runs each once at tt.
.PHONY: logic flow
logic flow:
	signoff sim $(CONFIG) $@ --corner tt --samples 0

# MODEL (make model CORNER=ss_hot)
# The agreement bench includes a four-minute transistor two-tone.
.PHONY: model model-oob model-plot model-params
model:
	signoff sim $(CONFIG) model model_codes --corner $(CORNER) --samples 0

# The out-of-band two-tone on transistors beside the model, at ss_cold as its rows.
model-oob:
	signoff sim $(CONFIG) model_oob --corner ss_cold --samples 0

# The model's parameters at every corner, from the block runs that bench
# model_codes shares with bench model (without the transistor two-tone),
# collected into the committed rtl/agolf_model_corners.svh.
MODEL_RUNS := build/signoff/agolf.sim.model_codes/spec/model_codes
model-params: layout
	signoff sim $(CONFIG) model_codes --corner $(CORNERS) --samples 0
	$(PYTHON) benches/model_corners.py $(MODEL_RUNS) rtl/agolf_model_corners.svh

model-plot:
	signoff sim $(CONFIG) model --corner tt --samples 0
	$(PYTHON) doc/plot_model.py

# HOUSEKEEPING
pending:
	@cat signoff/pending

lock:
	signoff lock
