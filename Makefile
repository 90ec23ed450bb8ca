# NAVDET build. Run from the project root; build/ is never committed.
PDK_ROOT ?= /opt/pdk
HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
YOSYS    ?= yosys
PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export PDK_ROOT

.PHONY: setup run test pytest seq test-seq-rtl logic flow signoff layout layout-picture crossings op coupling coeffs model-record release-record datasheet-plots clean
.DELETE_ON_ERROR:

# The two commands of the README. Both do their own set-up.
#   make run   the main job: the whole circuit on transistors at the typical corner (power-up,
#              plateaus, brown-outs, deep falls, dips, VDD18 order, release, power-down)
#   make test  every test: measurement code, the counter's RTL, then signoff run of the three
#              configurations (the whole monitor, and the drawn core and comparator from their GDS)
FUNC_BENCHES := func func_deep func_dips func_midway func_vdd18

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The five runs take about 4 to 6 minutes each on one core of the machine in the README, so the
# estimate printed is the larger of the longest run and their sum shared over the cores.
RUN_JOBS = $(shell n=$(JOBS); [ $$n -gt 5 ] && n=5; echo $$n)

run: setup seq layout
	@echo "make run: $(FUNC_BENCHES) at tt on transistors (the drawn core and comparator extracted),"
	@echo "  5 runs on $(RUN_JOBS) cores, about $$(( (25 + $(RUN_JOBS) - 1) / $(RUN_JOBS) > 6 ? (25 + $(RUN_JOBS) - 1) / $(RUN_JOBS) : 6 )) min; signoff prints the figures when the runs end"
	signoff sim signoff/navdet.toml $(FUNC_BENCHES) --corner tt --samples 0 -j $(RUN_JOBS)

test: setup seq pytest test-seq-rtl signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The three configurations share the cores (JOBS, default all of them), so that no more simulations
# run than there are cores. With four or more, the drawn blocks' own configurations (the core's nine
# short trip runs, the comparator's 31 offset runs, DRC, LVS) take one core, one after the other,
# beside the whole monitor's; with fewer, each runs in turn on all of them, because a whole-monitor
# run on one core would take longer than all in turn.
JOBS ?= $(shell nproc)
DRAWN := navdet_core navdet_cmp

signoff: seq layout
	@echo "--- signoff/pending (open items, printed by CI)"
	@cat signoff/pending
	@mkdir -p build
	@jobs=$(JOBS); \
	if [ "$$jobs" -ge 4 ]; then \
	    echo "signoff run -j 1 of $(DRAWN:%=signoff/%.toml) in turn, beside -j $$((jobs - 1)) signoff/navdet.toml"; \
	    ( status=0; for cell in $(DRAWN); do \
	        signoff run -j 1 signoff/$$cell.toml > build/signoff_$$cell.log 2>&1 || status=1; \
	      done; exit $$status ) & drawn_pid=$$!; \
	    signoff run -j $$((jobs - 1)) signoff/navdet.toml; whole=$$?; \
	    wait $$drawn_pid; drawn=$$?; \
	else \
	    echo "signoff run -j $$jobs signoff/navdet.toml, then $(DRAWN:%=signoff/%.toml)"; \
	    signoff run -j $$jobs signoff/navdet.toml; whole=$$?; \
	    drawn=0; for cell in $(DRAWN); do \
	        signoff run -j $$jobs signoff/$$cell.toml > build/signoff_$$cell.log 2>&1 || drawn=1; \
	    done; \
	fi; \
	for cell in $(DRAWN); do echo "--- signoff run signoff/$$cell.toml"; cat build/signoff_$$cell.log; done; \
	test $$whole -eq 0 && test $$drawn -eq 0

# navdet_seq: RTL -> Yosys (sky130_fd_sc_hd, tt Liberty) -> SPICE subcircuit on the kit's cells.
seq: build/navdet_seq.spice

build/navdet_seq.json: rtl/navdet_seq.sv scripts/synth_seq.tcl
	@mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/navdet_seq.yosys.log -c scripts/synth_seq.tcl

build/navdet_seq.spice: build/navdet_seq.json scripts/json2spice.py
	$(PYTHON) scripts/json2spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice navdet_seq $@ \
	    clk=CLK ok=OK rst_n=RST_N

# RTL alone in Icarus: the 64-edge release at several ok phases, a mid-count glitch.
test-seq-rtl: rtl/navdet_seq.sv tb/seq_rtl_tb.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o build/seq_rtl_tb.vvp tb/seq_rtl_tb.sv rtl/navdet_seq.sv
	$(VVP) -N build/seq_rtl_tb.vvp

# The logic benches in Icarus (tb/logic.py): RTL and gate netlist against a reference model,
# then both started from unknown flops. Prints failures and unknown_outputs (logic.*), and
# narrow_low_misses, the sub-ns lows before an edge that are kept out of failures.
logic: build/navdet_seq.json
	@$(PYTHON) tb/logic.py

# build/navdet_seq.v placed and routed by the stock ORFS flow on one core into build/flow, then
# STA at the slow and fast corners, the routed netlist's equivalence with build/navdet_seq.v and
# the logic benches on it. Prints setup_slack_ns, hold_slack_ns, route_violations and routed_*.
flow: build/navdet_seq.json
	@$(PYTHON) flow/navflow.py

# The drawn cells' GDS from their scripts (klayout.db), rewritten every time.
layout:
	$(KLAYOUT_PYTHON) layout/navdet_core.py build/gds/navdet_core.gds
	$(KLAYOUT_PYTHON) layout/navdet_cmp.py build/gds/navdet_cmp.gds

layout-picture: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/navdet_core.gds doc/navdet_core_layout.png
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/gds/navdet_cmp.gds doc/navdet_cmp_layout.png

# Each block's shortest bench at the corners the ranges allow, outside CI (benches/crossings.toml).
# Each corner is run at its own temperature, which replaces the trip rows' three.
CROSSINGS         := ss_cold:-40 ff_hot_low:105 ss_res_low:-40 ff_res_high:105
CROSSINGS_BENCHES := trip startup offset fall rise func_short

crossings: setup seq layout
	@mkdir -p build/crossings
	@for c in $(CROSSINGS); do corner=$${c%%:*}; temp=$${c##*:}; \
	    echo "signoff sim benches/crossings.toml $(CROSSINGS_BENCHES) --corner $$corner --at temp=$$temp"; \
	    signoff sim benches/crossings.toml $(CROSSINGS_BENCHES) --corner $$corner --at temp=$$temp \
	        --samples 0 -j 2 --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 \
	        || echo "signoff sim failed at $$corner (build/crossings/$$corner.log)"; \
	done
	$(PYTHON) scripts/crossings_table.py benches/crossings.toml build/crossings \
	    $(foreach c,$(CROSSINGS),$(firstword $(subst :, ,$(c)))) > build/crossings.md
	@cat build/crossings.md

# Design data on the schematic (device probes), outside CI: saturation margins at -40 C, kit coefficients.
op: setup seq
	for c in tt ss_cold ff_hot; do \
	    signoff sim benches/design.toml op --corner $$c --samples 0 --schematic --at temp=-40 || exit 1; \
	done

# Coupling of the comparator's switching nets onto N1 and D1 in its extraction (design data).
coupling: layout
	signoff extract signoff/navdet_cmp.toml navdet_cmp
	$(PYTHON) scripts/coupling.py build/extracted/navdet_cmp.spice

coeffs: setup
	signoff sim benches/design.toml coeffs --corner tt --samples 0 --schematic

# The model's records, outside CI: the trip at 15 temperatures, 1,000 mismatch draws from the
# kit's device sigmas with the sigma of each mismatch term drawn alone, and the jitter estimate,
# at each corner (benches/model.toml model_record); then the tables, with the mean's error split
# from 3 sigma. MODEL_JOBS=N caps the ngspice runs side by side (default: every core).
MODEL_CORNERS := tt ss_cold ff_hot

model-record: setup seq layout
	for c in $(MODEL_CORNERS); do \
	    signoff sim benches/model.toml model_record --corner $$c --samples 0 || exit 1; \
	done
	$(PYTHON) model/record_table.py $(foreach c,$(MODEL_CORNERS),build/model/$(c).json) > build/model/record.md
	@cat build/model/record.md

# The release on 30 and 300 us ramps at each corner, outside CI (benches/design.toml ramp_record,
# extracted core): CLK starts at the deck's 69 % of the ramp, and the table goes to build/release.md.
release-record: setup seq layout
	signoff sim benches/design.toml ramp_record --corner tt,ss_cold,ff_hot --samples 0 \
	    --at tramp=30e-6,300e-6 -j $(JOBS) --out build/release
	$(PYTHON) scripts/release_table.py build/release/spec/ramp_record > build/release.md
	@cat build/release.md

# The datasheet's curves from the last sign-off run (make test) and the model record.
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py build/signoff/navdet build/model doc

clean:
	rm -rf build
