PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG = signoff/kasbb.toml
BENCHES = ac range tune comparator ota loop cmstart im3 noise offset testmode supply model logic
CROSSED = slow_hot,fast_cold,fast_hot_low,slow_cold_high,slow_fastrc,fast_slowrc,sf_cold,fs_cold
# make crossed CROSSED_BENCHES="ac tune" CROSSED_SAMPLES="--samples 0" reruns the tuned corner alone
CROSSED_BENCHES = ac tune ota loop cmstart im3 noise offset testmode supply model
CROSSED_SAMPLES =
JOBS ?= 8
VLNGGEN ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

.PHONY: run op gds cosim picture plots test pytest signoff logic flow sweep crossed

gds:
	$(KLAYOUT_PYTHON) layout/kasbb_ota.py build/gds/kasbb_ota.gds
	@mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/kasbb_ota_lef.tcl \
	  > build/lef/magic.log 2>&1 || { cat build/lef/magic.log; exit 1; }
	@test -s build/lef/kasbb_ota.lef || { cat build/lef/magic.log; exit 1; }

# Verilator, because an Icarus model cannot start again in the analyses that follow a
# calibration and ngspice then reports mismatched ports. vlnggen names the library after
# its first source, which it expects to end in .v.
cosim: build/cosim/kasbb_cosim.so

# rebuilt only when a source changes, because a rebuild removes the library under every run
# that loads it
build/cosim/kasbb_cosim.so: bench/kasbb_cosim.sv rtl/kasbb_testctl.sv rtl/kasbb_rctune.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cp bench/kasbb_cosim.sv build/cosim/kasbb_cosim.v
	cd build/cosim && ngspice -b -- $(VLNGGEN) kasbb_cosim.v ../../rtl/kasbb_testctl.sv ../../rtl/kasbb_rctune.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f build/cosim/kasbb_cosim.so || { cat build/cosim/vlnggen.log; exit 1; }

picture: gds
	$(KLAYOUT_PYTHON) layout/render.py build/gds/kasbb_ota.gds doc/kasbb_ota_layout.png

# benches side by side under one cap of JOBS cores, each in build/run/BENCH, with a line as each
# one ends, then the table at tt from short mismatch counts
run: gds cosim
	@rm -rf build/run
	@$(PYTHON) bench/typical.py --cores $(JOBS) $(BENCHES)

op:
	@mkdir -p build
	@signoff sim $(CONFIG) ota_op --schematic --corner tt,slow,fast > build/op.log 2>&1 || { cat build/op.log; exit 1; }
	@for corner in tt slow fast; do \
	  echo "$$corner"; sed -n '/^device/,/^ota_sat_margin_mv/p' build/signoff/kasbb.sim.ota_op/spec/ota_op/$$corner/run.log; \
	done >> build/op.log
	@cat build/op.log

crossed: gds cosim
	@mkdir -p build/crossed
	@signoff sim bench/crossed.toml ota_op --schematic --corner $(CROSSED) -j $(JOBS) > build/crossed/ota_op.log 2>&1; \
	grep -E 'ota_sat_margin_mv|rror' build/crossed/ota_op.log
	@for bench in $(CROSSED_BENCHES); do \
	  signoff sim bench/crossed.toml $$bench --corner $(CROSSED) -j $(JOBS) $(CROSSED_SAMPLES) --out build/crossed/$$bench \
	    > build/crossed/$$bench.log 2>&1; \
	  grep -E '^row|rror' build/crossed/$$bench.log; \
	done

plots: gds
	$(PYTHON) model/plots.py

sweep: gds
	$(PYTHON) model/sweep.py

logic:
	$(PYTHON) bench/logic.py

flow:
	$(PYTHON) bench/flow.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds cosim
	@status=0; signoff run signoff/kasbb_ota.toml || status=$$?; \
	signoff run $(CONFIG) || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest signoff
