# Elmtap: build and test.
#   make build   synthesise the SAR logic, write its SPICE netlist and its d_cosim simulation
#   make sine    the main job: the whole converter on transistors (tt) converting a 237 kHz sine;
#                prints the codes and writes build/sine/sine.png (two parts of two runs each: four
#                ngspice runs at once)
#   make test    build, then pytest, then `signoff run` on each configuration in signoff/, side by side
#   make tables  the gm/ID, switch and delay tables used for sizing (build/sizing/)
#   make layout  the cdac's layout (build/layout/cdac.gds) and its picture (docs/cdac_layout.png)
#   make crossings  each block's shortest bench at the six crossings, then the code-edge benches
#                   (carry, thresholds) at two of them (make crossings-edges), once, outside CI
#   make plots   the datasheet's plots (docs/plots/) from the last `signoff run signoff/elmtap.toml`
#   make trim-sweep the array's carry errors at trim codes 0, 15 and the committed one, tt (weights bench)
#   make trim    the trim procedure at tt (inside the carry bench), rewriting trim/trim_code.sp
#   make thresholds-corners  the thresholds bench at ss_cold and ff_hot, outside CI
# Everything built goes into build/ (not committed).

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC    := build/logic
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Jobs at a time for each configuration's run. signoff counts a job as one core, but the model,
# convert, carry and thresholds benches run three ngspice runs each, agree and sine two (one
# thread each), and the aim is no run over 25 minutes. The three carry runs start together and
# keep nine runs on the eight cores for 21 to 22 minutes (CI run of e109437); with a fourth job
# beside them a conversion took 4 minutes of a core instead of 3 (CI run of 3b5dcce), and eleven
# runs on the cores took 1.7 times as long as two (docs/benches.md). Three jobs keep the cores
# to nine runs.
SIGNOFF_JOBS ?= 3

.PHONY: all sine plots build synth cosim layout tables crossings crossings-edges trim-sweep trim thresholds-corners pytest signoff test clean

all: build

build: synth cosim layout

plots:
	$(PYTHON) benches/datasheet_plots.py build/signoff/elmtap/spec docs/plots

sine: build
	signoff sim signoff/elmtap.toml sine --corner tt -j 2 --out build/sine
	$(PYTHON) benches/sine_plot.py build/sine build/sine/sine.png

synth: $(LOGIC)/sar_logic.v $(LOGIC)/sar_logic.sp

$(LOGIC)/sar_logic.v: rtl/sar_logic.sv flow/synth.tcl
	yosys -q -c flow/synth.tcl

# The SPICE subcircuit on the kit's cells, for the power bench (see flow/netlist_spice.py).
$(LOGIC)/sar_logic.sp: $(LOGIC)/sar_logic.v flow/netlist_spice.py
	$(PYTHON) flow/netlist_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# Icarus cannot compile the kit's cell models' specify blocks ("ifnone ... not supported"); a
# run-time copy without them, the delayed_* nets (driven only there) taken as the pins themselves.
$(LOGIC)/sg13g2_stdcell_nospecify.v: $(STDCELL)/verilog/sg13g2_stdcell.v
	mkdir -p $(LOGIC)
	sed -e '/^[[:space:]]*specify/,/^[[:space:]]*endspecify/d' \
	    -e '/^[[:space:]]*wire delayed_/d' -e 's/delayed_//g' $< > $@

CELLS_V := $(LOGIC)/sg13g2_stdcell_nospecify.v $(STDCELL)/verilog/sg13g2_udp.v

cosim: $(LOGIC)/sar_logic_cosim.vvp

# The gate-level logic in d_cosim (Icarus), as the convert, sine and agree benches load it.
$(LOGIC)/sar_logic_cosim.vvp: benches/cosim/sar_logic_cosim.v $(LOGIC)/sar_logic.v $(CELLS_V)
	iverilog -g2012 -s sar_logic_cosim -o $@ $^

layout: build/layout/cdac.gds

# The capacitor array, drawn by one gdstk script (docs/layout.md); the picture is committed.
build/layout/cdac.gds: layout/cdac.py
	mkdir -p build/layout
	$(PYTHON) layout/cdac.py $@ docs/cdac_layout.png

tables:
	$(PYTHON) benches/sizing/tables.py

# The crossings of the specification's ranges (docs/crossings.md): the slow and the fast process
# at the other supply or temperature (the locked corners with --at), and each with the other
# passives (benches/crossings.toml). Three crossings at a time on two cores each, every bench of
# CROSSING_BENCHES, mismatch samples left out; logs and tables in build/crossings/NAME/.
# Then crossings-edges: the code-edge benches (carry, thresholds: three ngspice runs each, 21 to
# 24 minutes, 2026-12-27) at ss_cold_high (ss, 1.32 V, 0 C) and ff_hot_low (ff, 1.08 V, 105 C)
# only, both benches of a crossing at once (six ngspice runs); logs and tables in
# build/crossings/NAME-edges/. signoff sim exits 1 there: the row trim_code_change has a value
# at tt only.
CROSSINGS := ss_hot_low:ss_cold:temp=105 ff_hot_low:ff_hot:vdd=1.08 ss_cold_high:ss_cold:vdd=1.32 \
             ff_cold_high:ff_hot:temp=0 ss_bcs:ss_bcs: ff_wcs:ff_wcs:
CROSSING_BENCHES := comparator sampler_stress sampler_droop
EDGE_CROSSINGS := ss_cold_high:ss_cold:vdd=1.32 ff_hot_low:ff_hot:vdd=1.08
EDGE_BENCHES := carry thresholds

crossings: build
	mkdir -p build/crossings
	echo $(CROSSINGS) | tr ' ' '\n' | xargs -P 3 -I{} sh -c 'set -- $$(echo {} | tr : " "); \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$2 $${3:+--at $$3} \
	    --samples 0 -j 2 --out build/crossings/$$1 > build/crossings/$$1.log 2>&1; \
	  echo "$$1: exit $$?"'
	$(MAKE) crossings-edges

crossings-edges: build
	mkdir -p build/crossings
	echo $(EDGE_CROSSINGS) | tr ' ' '\n' | xargs -P 1 -I{} sh -c 'set -- $$(echo {} | tr : " "); \
	  signoff sim benches/crossings.toml $(EDGE_BENCHES) --corner $$2 --at $$3 \
	    --samples 0 -j 2 --out build/crossings/$$1-edges > build/crossings/$$1-edges.log 2>&1; \
	  echo "$$1 (carry, thresholds): exit $$?"'

# The array's carry errors at codes 0, 15 and the committed one, tt, on the extracted array:
# the weights bench without mismatch; log and tables in build/trim/weights/.
trim-sweep: build
	signoff sim signoff/elmtap.toml weights --corner tt --samples 0 --out build/trim/weights

# The trim procedure (docs/trim.md): the carry bench at tt (benches/edge_bench.py carry: the carry
# edges where the running converter's decisions flip, at the committed code, and beside them the
# extracted array's carry errors at the 16 codes in one session; the code from both), then
# trim/gen_trim_code.py writes trim/trim_code.sp from the bench's output. signoff sim exits 1 when
# the row trim_code_change misses, which it must when the code moves; the generator writes only
# from a complete log. Log and tables in build/trim/run/.
TRIM_LOG := build/trim/run/spec/carry/tt/command.log

trim: build
	rm -f $(TRIM_LOG)
	signoff sim signoff/elmtap.toml carry --corner tt --out build/trim/run || \
	  echo "signoff sim exit $$? (the generator judges the bench's log)"
	$(PYTHON) trim/gen_trim_code.py $(TRIM_LOG) \
	  "make trim (signoff sim signoff/elmtap.toml carry --corner tt), $$(date -u +%F)"

# The thresholds bench at the corners where CI does not run it (ss_cold, ff_hot; CI runs it at
# tt): logs and tables in build/thresholds/NAME/ (docs/benches.md).
thresholds-corners: build
	mkdir -p build/thresholds
	for c in ss_cold ff_hot; do \
	  signoff sim signoff/elmtap.toml thresholds --corner $$c --out build/thresholds/$$c \
	    > build/thresholds/$$c.log 2>&1; echo "$$c: exit $$?"; done

pytest: build
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its log (build/signoff-NAME.log), printed in turn
# when all have ended: the array's (about 4 minutes) then runs beside the models configuration's
# first runs instead of before them. The target fails if any run fails.
signoff: build
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build; runs=""; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); echo "== signoff run $$c (log build/signoff-$$n.log)"; \
	  signoff run -j $(SIGNOFF_JOBS) $$c > build/signoff-$$n.log 2>&1 & runs="$$runs $$!:$$c"; \
	done; \
	status=0; for r in $$runs; do wait $${r%%:*} || { status=1; failed="$$failed $${r#*:}"; }; done; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); echo; echo "== signoff run $$c"; \
	  cat build/signoff-$$n.log; done; \
	if [ $$status -ne 0 ]; then echo; echo "failed:$$failed"; fi; exit $$status

test: pytest signoff

clean:
	rm -rf build
