# ============================================================================
# Makefile  -  mulref build and test targets
# ============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_V   := $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v

CELLS    := mulref_ref mulref_ctat mulref_array mulref_dac mulref_out mulref_ramp mulref_cmp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
CROSSINGS := signoff/crossings/mulref_crossings.toml

.PHONY: all netlists sar layout layout-png plots flow calibrate calibrate-gates crossings pin-cap test test-sar test-scripts signoff

all: netlists sar layout

# ----------------------------------------------------------------------------
# Leaf schematics to SPICE
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@test -s $@

# ----------------------------------------------------------------------------
# SAR to standard cells and SPICE
# ----------------------------------------------------------------------------

sar: build/sar/mulref_sar.spice build/sar/mulref_sar_cosim.vvp

build/sar/mulref_sar.v: rtl/mulref_sar.sv scripts/synth_sar.tcl
	@mkdir -p build/sar
	LIBERTY=$(LIBERTY) yosys -q -c scripts/synth_sar.tcl -l build/sar/synth.log

build/sar/mulref_sar.spice: build/sar/mulref_sar.v scripts/sar_to_spice.py
	python3 scripts/sar_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@ --top mulref_sar

# The RTL compiled for the co-simulated SAR of calibrate
build/sar/mulref_sar_cosim.vvp: rtl/mulref_sar.sv
	@mkdir -p build/sar
	iverilog -g2012 -o $@ -s mulref_sar $(CELL_V) $< 2> build/sar/cosim.iverilog.log

# ----------------------------------------------------------------------------
# Unit array layout
# ----------------------------------------------------------------------------

layout: build/layout/mulref_array.gds

# Magic runs inside build/layout, so that anything it leaves stays there.
build/layout/mulref_array.gds: layout/mulref_array.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/mulref_array.tcl > magic.log 2>&1
	@test -s $@ || { cat build/layout/magic.log; exit 1; }

layout-png: build/layout/mulref_array.gds scripts/layout_png.py
	klayout -zz -rd gds=$< -rd png=doc/img/mulref_array_layout.png -r scripts/layout_png.py

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

# Drawn from the run folders of a whole sign-off run of signoff/mulref.toml,
# and from the crossing table that make crossings writes.
RUN ?= build/signoff/mulref

plots: layout-png
	python3 -m pip install --quiet --root-user-action=ignore matplotlib
	python3 scripts/plot_calibrate.py $(RUN)/spec/calibrate_gates/tt/calibrate.raw doc/img/calibrate_tt.png
	python3 scripts/plot_curves.py trim $(RUN)/spec doc/img/trim.png --crossings doc/crossings/codes.csv
	python3 scripts/plot_curves.py supply $(RUN)/spec doc/img/output_supply.png
	python3 scripts/plot_curves.py compliance $(RUN)/spec doc/img/output_compliance.png
	python3 scripts/plot_curves.py matching $(RUN)/spec doc/img/matching.png
	python3 scripts/plot_curves.py drift $(RUN)/spec doc/img/drift.png --before doc/drift_ptat.csv
	python3 scripts/plot_curves.py loop $(RUN)/spec doc/img/ctat_loop.png
	python3 scripts/plot_curves.py wake $(RUN)/spec doc/img/wake.png

# ----------------------------------------------------------------------------
# SAR through the OpenROAD flow
# ----------------------------------------------------------------------------

flow:
	flow/run_flow.sh build/flow

# ----------------------------------------------------------------------------
# Benches and tests
# ----------------------------------------------------------------------------

calibrate: all
	signoff sim signoff/mulref.toml calibrate --corner $(CORNER)

calibrate-gates: all
	signoff sim signoff/mulref.toml calibrate_gates --corner $(CORNER)

# The crossings stay out of CI. Their table is copied to doc/crossings even
# when a row fails, because a miss is a result to keep.
crossings: all
	@mkdir -p doc/crossings
	signoff run $(CROSSINGS) > build/crossings.log 2>&1; status=$$?; \
	cat build/crossings.log; \
	{ echo "<!-- Written by make crossings from build/signoff/mulref_crossings/spec/table.md; do not edit -->"; \
	  cat build/signoff/mulref_crossings/spec/table.md; } > doc/crossings/table.md && \
	cp build/signoff/mulref_crossings/spec/values.csv doc/crossings/values.csv && \
	python3 scripts/crossing_codes.py doc/crossings/codes.csv build/signoff/mulref_crossings/spec/calibrate && \
	exit $$status

# No row names the pin_cap bench, so CI leaves it out. Its table goes to
# doc/pin_cap.md with the command and commit of the run.
PIN_CAP_RUN := build/runs/pin_cap
PIN_CAP_SIM := signoff sim signoff/mulref.toml pin_cap --corner tt --out $(PIN_CAP_RUN) -j 1

pin-cap: all
	$(PIN_CAP_SIM)
	python3 scripts/pin_cap.py $(PIN_CAP_RUN)/spec/pin_cap/tt/run.log doc/pin_cap.md --command "$(PIN_CAP_SIM)"

# The sequence test runs on the RTL and again on the gate netlist.
test-sar: build/sar/mulref_sar.v
	iverilog -g2012 -o build/sar/rtl.vvp -s tb_mulref_sar $(CELL_V) rtl/mulref_sar.sv tests/sar/tb_mulref_sar.sv 2> build/sar/rtl.iverilog.log
	vvp -n build/sar/rtl.vvp | tee build/sar/rtl.log
	grep -q '^[1-9][0-9]* passed, 0 failed$$' build/sar/rtl.log
	iverilog -g2012 -o build/sar/gates.vvp -s tb_mulref_sar $(CELL_V) build/sar/mulref_sar.v tests/sar/tb_mulref_sar.sv 2> build/sar/gates.iverilog.log
	vvp -n build/sar/gates.vvp | tee build/sar/gates.log
	grep -q '^[1-9][0-9]* passed, 0 failed$$' build/sar/gates.log

test-scripts:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

signoff: all
	@echo "Pending items:"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all test-sar test-scripts signoff
