# YABIS: every layout, view and report from source, and the checks that prove them.
#   make setup   install what a fresh machine lacks
#   make all     build the generator, write cells, extract, characterise, write views/reports
#   make test    all of the above, then every check (ends with 'N passed, N failed')
include cells.mk
comma := ,

# Tool and kit defaults: flow/tools.env, the environment winning. PDK as flow/kit.py treats it:
# unset or the machine's stray default -> the kit; any other kit is kept, and every script
# refuses it in one line.
$(foreach d,$(shell grep '^[A-Z_]*=' flow/tools.env),$(eval TOOLS_$(d)))
PYTHON_EXE := $(or $(PYTHON_EXE),$(TOOLS_PYTHON_EXE))
FLOW_HOME  := $(or $(FLOW_HOME),$(TOOLS_FLOW_HOME))
PDK_ROOT   := $(or $(PDK_ROOT),$(TOOLS_PDK_ROOT))
PDK        := $(or $(filter-out $(TOOLS_PDK_MACHINE_DEFAULT),$(PDK)),$(TOOLS_PDK))
export PYTHON_EXE FLOW_HOME PDK_ROOT PDK
PY    ?= $(PYTHON_EXE)
B     := build
JOBS  ?= $(shell nproc)
CORNERS := tt,ss,ff
LIBS  := yabis_typ_1p20V_25C yabis_slow_1p08V_125C yabis_fast_1p32V_m40C

.PHONY: all setup build cells flat pex char lib report update-views drc lvs checks test clean \
        structures structure-sims structure-report structure-png shiftreg-fmax shiftreg-rc \
        sensor-typ sensor-heavy sensor-publish sensor-case-table sensor-layout sensor-layout-heavy update-views-sensors block kit-pex kit-cells update-views-kit \
        pin-access \
        release gaps

all: report structures sensor-layout

setup:
	bash flow/setup.sh

build:
	cmake -S . -B $(B)/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(B)/cmake -j $(JOBS)

# yabis writes every GDS and the LEF in one run.
cells: build
	$(B)/cmake/yabis --out $(B)

flat: cells $(ROW_CELLS:%=$(B)/flat/ctx_%.gds) $(ROW_CELLS:%=$(B)/lvs_ref/ctx_%.cdl)
$(B)/flat/ctx_%.gds: $(B)/gds/ctx_%.gds
	$(PY) flow/flatten.py --gds $< --top ctx_$* --out $@
# LVS reference of the tap context: wraps the hand-written schematic.
$(B)/lvs_ref/ctx_%.cdl: schematics/%.cdl schematics/yb_tap.cdl
	$(PY) flow/lvs_context_cdl.py --cell $* --out $@

# Netlist of cell X: $(B)/pex/X/ctx_X.pex.spice (Magic, from the flattened tap context).
pex: flat $(ROW_CELLS:%=$(B)/pex/%.done)
$(B)/pex/%.done: $(B)/flat/ctx_%.gds
	$(PY) flow/pex.py --gds $< --top ctx_$* --out-dir $(B)/pex/$* --allow-no-devices > /dev/null
	touch $@

# Logic cells are characterised on their extracted netlist.
char: pex $(ROW_CELLS:%=$(B)/char/%.done)
$(LOGIC_CELLS:%=$(B)/char/%.done): $(B)/char/%.done: $(B)/pex/%.done char/cells/%.json
	$(PY) char/characterize.py --spec char/cells/$*.json --netlist $(B)/pex/$*/ctx_$*.pex.spice --subckt ctx_$* \
	  --corner $(CORNERS) --out '$(B)/char/{corner}/$*.json' --lef $(B)/lib/yabis.lef --jobs $(JOBS) \
	  --work $(B)/char/work/$*
	touch $@
# Flip-flops: clk->Q and clear 7x7, setup/hold/recovery/removal by bisection on the kit's 4x4.
$(SEQ_CELLS:%=$(B)/char/%.done): $(B)/char/%.done: $(B)/pex/%.done char/cells/%.json
	$(PY) char/seq_characterize.py --spec char/cells/$*.json --netlist $(B)/pex/$*/ctx_$*.pex.spice \
	  --subckt ctx_$* --corner $(CORNERS) --out '$(B)/char/{corner}/$*.json' --lef $(B)/lib/yabis.lef \
	  --jobs $(JOBS) --work $(B)/char/work/$*
	touch $@
# Physical cells: no tables; cell_leakage_power is the operating point of the extracted context
# (a decap's gate leakage; a cell without devices draws none).
$(PHYSICAL_CELLS:%=$(B)/char/%.done): $(B)/char/%.done: $(B)/pex/%.done char/cells/%.json
	$(PY) char/characterize.py --spec char/cells/$*.json --netlist $(B)/pex/$*/ctx_$*.pex.spice \
	  --subckt ctx_$* --corner $(CORNERS) --out '$(B)/char/{corner}/$*.json' --lef $(B)/lib/yabis.lef \
	  --work $(B)/char/work/$*
	touch $@

lib: char
	$(PY) char/liberty_writer.py --corners $(CORNERS) --json-root $(B)/char --out-dir $(B)/lib \
	  --lef $(B)/lib/yabis.lef

# The kit's counterparts (KIT_MAP) through our own flow at typ: extracted by Magic as ours are
# and characterised on our arcs, so that the comparison measures cells, not two methods
# (issue 30: yb_inv_1 has the kit's devices and read 0.918 against the kit's own Liberty).
# Characterising them takes 11 min on 2 cores, so `kit-cells` is heavy and its Liberty is
# committed (KIT_LIB_COMMITTED, `update-views-kit`); `all` extracts them (kit-pex) for the
# suite's independent bench, which holds every published ratio (kit/like-for-like/*).
KB        := $(B)/kit
KIT_DIR   := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
KIT_PAIRS := $(subst $(comma), ,$(KIT_MAP))
KIT_CELLS := $(sort $(foreach p,$(KIT_PAIRS),$(lastword $(subst =, ,$(p)))))
KIT_SEQ_CELLS := $(sort $(foreach p,$(KIT_PAIRS),$(if $(filter $(SEQ_CELLS),$(firstword \
                   $(subst =, ,$(p)))),$(lastword $(subst =, ,$(p))))))
KIT_LIB_NAME := sg13g2_through_yabis_typ_1p20V_25C
KIT_LIB   := $(KB)/lib/$(KIT_LIB_NAME).lib
KIT_LIB_COMMITTED := reports/$(KIT_LIB_NAME).lib

report: lib kit-pex
	mkdir -p $(B)/reports
	$(PY) char/kit_compare.py --ours $(B)/lib/yabis_typ_1p20V_25C.lib --kit $(KIT_LIB_COMMITTED) \
	  --map $(KIT_MAP) --out $(B)/reports/kit_comparison.md

kit-pex: $(KIT_CELLS:%=$(KB)/pex/%.done)
kit-cells: $(KIT_LIB)
update-views-kit: kit-cells
	cp $(KIT_LIB) $(KIT_LIB_COMMITTED)
.SECONDARY: $(KIT_CELLS:%=$(KB)/pex/%.done) $(KIT_CELLS:%=$(KB)/spec/%.json)
$(KB)/pex/%.done:
	$(PY) flow/pex.py --gds $(KIT_DIR)/gds/sg13g2_stdcell.gds --top $* --out-dir $(KB)/pex/$* > /dev/null
	touch $@
$(KB)/spec/%.json: char/kit_spec.py cells.mk
	$(PY) char/kit_spec.py --map $(KIT_MAP) --kit-cell $* --out $@
$(KB)/char/%.done: $(KB)/pex/%.done $(KB)/spec/%.json
	$(PY) char/$(if $(filter $*,$(KIT_SEQ_CELLS)),seq_,)characterize.py --spec $(KB)/spec/$*.json \
	  --netlist $(KB)/pex/$*/$*.pex.spice --subckt $* --corner tt --out $(KB)/char/tt/$*.json \
	  --lef $(KIT_DIR)/lef/sg13g2_stdcell.lef --jobs $(JOBS) --work $(KB)/char/work/$*
	touch $@
$(KIT_LIB): $(KIT_CELLS:%=$(KB)/char/%.done)
	$(PY) char/liberty_writer.py --corner tt --json-dir $(KB)/char/tt --out $@ \
	  --lef $(KIT_DIR)/lef/sg13g2_stdcell.lef --kit-cells $(KIT_LIB_NAME)

# The test chip's structures (issue 5): flattened with their own pin texts only (LVS, PEX),
# extracted by Magic. yabis writes their GDS and $(B)/lib/yabis_structures.lef with the cells.
STRUCTURES := yb_chains_iso yb_chains_plain yb_ring_iso yb_shiftreg
SB := $(B)/structures
# The monitored block (chains + both sensors; yabis draws it after the sensors).
STRUCTURES += yb_monitored
structures: cells $(STRUCTURES:%=$(SB)/pex/%.done)
.PRECIOUS: $(SB)/flat/%.gds
$(SB)/flat/%.gds: $(B)/gds/%.gds
	$(PY) flow/flatten.py --gds $< --top $* --out $@ --top-texts-only
$(SB)/pex/%.done: $(SB)/flat/%.gds
	$(PY) flow/pex.py --gds $< --top $* --out-dir $(SB)/pex/$* > /dev/null
	touch $@

# The structures' DRC, LVS and every extracted simulation of the suite (results as JSON).
structure-sims: structures
	$(PY) flow/run_checks.py --jobs $(JOBS) --times $(SB)/check_times.csv \
	  --only $(subst $(eval) ,$(comma),$(STRUCTURES:%=drc/%) $(STRUCTURES:%=lvs/%)),sim/structures/

structure-report: structure-sims
	mkdir -p $(B)/reports
	$(PY) flow/slot_check.py $(STRUCTURES:%=--gds $(B)/gds/%.gds) --csv $(SB)/slot.csv
	$(PY) flow/structure_report.py --slot $(SB)/slot.csv --sim-dir $(SB)/sim \
	  --lvs-dir $(SB)/lvs --drc-dir $(SB)/drc --fmax $(SB)/shiftreg_fmax.json --rc-dir $(SB)/sim_rc \
	  --out $(B)/reports/structures.md

# The same shift-register test on an R+C extraction (wire resistance: skew along the clock
# lines), tt 27 C and ss 125 C; heavy (about 4 CPU-min a run), not in CI.
SR_RC := $(SB)/pex_rc/yb_shiftreg
shiftreg-rc: structures
	$(PY) flow/pex.py --gds $(SB)/flat/yb_shiftreg.gds --top yb_shiftreg --out-dir $(SR_RC) \
	  --resistance > /dev/null
	printf 'tt 27\nss 125\n' | xargs -P $(JOBS) -L 1 sh -c '$(PY) char/structure_sim.py shiftreg \
	  --netlist $(SR_RC)/yb_shiftreg.pex.spice --subckt yb_shiftreg --corner $$0 --temp $$1 \
	  --devices 234,234 --no-skew --work $(SB)/sim_rc/work_$$0_$$1 \
	  --json $(SB)/sim_rc/yb_shiftreg_$$0_$$1.json'

# Shortest passing CLK period of the extracted shift register at tt 27 C and ss 125 C
# (heavy, not in CI; structure-report includes it when present).
shiftreg-fmax: structures
	$(PY) char/shiftreg_fmax.py --netlist $(SB)/pex/yb_shiftreg/yb_shiftreg.pex.spice \
	  --work $(SB)/fmax --json $(SB)/shiftreg_fmax.json --jobs $(JOBS)

# A picture of each structure (KLayout, batch mode): $(B)/png/<structure>.png, not committed.
structure-png: cells
	mkdir -p $(B)/png
	for s in $(STRUCTURES); do klayout -zz -nc -rx -r flow/render_png.py \
	  -rd gds=$(B)/gds/$$s.gds -rd out=$(B)/png/$$s.png \
	  -rd lyp=$(PDK_ROOT)/$(TOOLS_PDK)/libs.tech/klayout/tech/sg13g2.lyp || exit 1; done

# After a deliberate change: take the regenerated views and report into the repository.
update-views: report structure-report
	cp $(B)/lib/yabis.lef $(B)/lib/yabis_structures.lef $(LIBS:%=$(B)/lib/%.lib) lib/
	cp $(B)/reports/kit_comparison.md $(B)/reports/structures.md reports/

# Bulk sensors (char/sensor): X = 1..10 calibration by bisection, report and plot in build/.
# sensor-typ: tt 27 C (about 30 CPU-min); sensor-heavy: tt/ss/ff x -40/27/125 C (hours).
# sensor-publish: after a deliberate change, the heavy run's tables, design point and report
# into reports/ (steps whose outputs exist in build/sensor/heavy are kept).
SENSOR_JOBS ?= $(JOBS)
sensor-typ:
	$(PY) char/sensor/flow.py typ --jobs $(SENSOR_JOBS)
# SENSOR_KEEP: sides whose drawn point is kept while the calibration allows it (empty: the rule).
SENSOR_KEEP ?= n,p
sensor-heavy: sensor-layout
	$(PY) char/sensor/flow.py heavy --jobs $(SENSOR_JOBS) --keep-sides "$(SENSOR_KEEP)"
sensor-publish:
	$(PY) char/sensor/flow.py heavy --jobs $(SENSOR_JOBS) --keep-sides "$(SENSOR_KEEP)" --resume --publish

# Bulk sensors' layout (issue 4): yabis writes build/gds/yb_bbics_{n,p}.gds (flat, own pins),
# their landmarks for the planted faults and build/lib/yabis_sensors.lef with the cells;
# Magic extracts them into build/sensors/pex/<s>/<s>.pex.spice for the extracted benches.
SENSORS := yb_bbics_n yb_bbics_p
sensor-layout: cells $(SENSORS:%=$(B)/sensors/pex/%.done)
$(B)/sensors/pex/%.done: $(B)/gds/%.gds
	$(PY) flow/pex.py --gds $< --top $* --out-dir $(B)/sensors/pex/$* > /dev/null
	touch $@
# sensor-layout-heavy: the extracted sensors on the monitored block at tt/ss/ff x -40/27/125 C
# (response, reset, leakage; switching at tt/ss 27 C) -> build/reports/sensor_layout.md
# (about 15 CPU-min); update-views-sensors copies it and the LEF into the repository.
SPX := $(B)/sensors/pex
sensor-layout-heavy: sensor-layout
	cd char/sensor && $(PY) point.py --design ../../reports/sensor/design_point.json \
	  --pulses ../../reports/sensor/pulse_amplitudes.csv --corners tt,ss,ff --temps=-40,27,125 \
	  --what response,reset,leakage --out-dir ../../$(B)/sensor/layout --jobs $(SENSOR_JOBS) \
	  --sensor-n ../../$(SPX)/yb_bbics_n/yb_bbics_n.pex.spice \
	  --sensor-p ../../$(SPX)/yb_bbics_p/yb_bbics_p.pex.spice
	cd char/sensor && $(PY) point.py --design ../../reports/sensor/design_point.json \
	  --pulses ../../reports/sensor/pulse_amplitudes.csv --corners tt,ss --temps=27 \
	  --what noise --out-dir ../../$(B)/sensor/layout --jobs $(SENSOR_JOBS) \
	  --sensor-n ../../$(SPX)/yb_bbics_n/yb_bbics_n.pex.spice \
	  --sensor-p ../../$(SPX)/yb_bbics_p/yb_bbics_p.pex.spice
	$(PY) flow/run_checks.py --jobs $(SENSOR_JOBS) --times $(B)/sensors/check_times.csv \
	  --only $(subst $(eval) ,$(comma),$(SENSORS:%=drc/%) $(SENSORS:%=lvs/%))
	mkdir -p $(B)/reports
	$(PY) char/sensor/layout_report.py --data $(B)/sensor/layout --lef $(B)/lib/yabis_sensors.lef \
	  --structures reports/structures.md --drc-dir $(B)/sensors/drc --lvs-dir $(B)/sensors/lvs \
	  --pex-dir $(SPX) --out $(B)/reports/sensor_layout.md
update-views-sensors:
	cp $(B)/lib/yabis_sensors.lef lib/
	cp $(B)/reports/sensor_layout.md reports/
	mkdir -p reports/sensor/layout && cp $(B)/sensor/layout/*.csv reports/sensor/layout/

# monitored-heavy: the whole extracted monitored block at ff x -40/27/125 C as well (CI runs
# tt and ss), results beside CI's in $(SB)/sim.
.PHONY: monitored-heavy
monitored-heavy: structures
	rc=0; for t in -40 27 125; do $(PY) char/monitored_sim.py \
	  --netlist $(SB)/pex/yb_monitored/yb_monitored.pex.spice --gds $(B)/gds/yb_monitored.gds \
	  --corner ff --temp $$t --work $(SB)/sim/work/yb_monitored_ff_$$t \
	  --json $(SB)/sim/yb_monitored_ff_$$t.json || rc=1; done; exit $$rc

# sensor-case-table: every row of the issue-29 case (the calibrated fault at the slow library's
# 1.08 V) on the extracted monitored block, $(JOBS) rows at a time -> reports/sensor/slow_supply.csv,
# the verdicts README and GAPS.md cite and the row checks compare against (about 5 CPU-min).
SENSOR_CASE := tests/fixtures/c-r1-sensor-slow-supply/conditions.csv
sensor-case-table: structures
	rm -rf $(SB)/case_table && mkdir -p $(SB)/case_table
	seq 1 $$(grep -v '^#' $(SENSOR_CASE) | grep -c .) | xargs -P $(JOBS) -I{} $(PY) char/monitored_case.py \
	  --netlist $(SB)/pex/yb_monitored/yb_monitored.pex.spice --gds $(B)/gds/yb_monitored.gds \
	  --case $(SENSOR_CASE) --row {} --work $(SB)/case_table/w{} --json $(SB)/case_table/r{}.json \
	  > /dev/null || true
	$(PY) char/monitored_case_table.py --out reports/sensor/slow_supply.csv $(SB)/case_table/r*.json

# OpenROAD's pin access at every phase class of every cell (7 x 8 x R0/MX/MY/R180, two layer
# sets; about two CPU-hours): after a deliberate change to a cell or the platform, refresh the
# record that views/router_pin_access holds the LEF to.
pin-access: cells
	$(PY) flow/router_pin_access.py --lef $(B)/lib/yabis.lef --jobs $(JOBS) \
	  --work $(B)/router_pin_access_sweep --write-record reports/router_pin_access.csv

# Routed test block (flow/block/run.sh): ORFS on our library, DRC, LVS, STA -> reports/block.md.
# BLOCK_KIT=1 adds the same Verilog routed with the kit's library, for the comparison.
block: cells
	BLOCK_SKIP_KIT=$(if $(BLOCK_KIT),0,1) NUM_CORES=$(JOBS) bash flow/block/run.sh

checks:
	$(PY) flow/run_checks.py --jobs $(JOBS)

# A release: the committed views, models, schematics and reports as one archive, refused while
# GAPS.md holds a row (figures not yet met).
GAPS ?= GAPS.md
RELEASE := $(B)/release/yabis-$(shell git describe --always --dirty 2>/dev/null || echo unversioned).tar.gz
gaps:
	@$(PY) flow/gaps.py --gaps $(GAPS)
release:
	$(PY) flow/gaps.py --release --gaps $(GAPS)
	mkdir -p $(dir $(RELEASE))
	git archive --format=tar.gz -o $(RELEASE) HEAD lib models schematics reports README.md GAPS.md
	@echo "release: $(RELEASE)"

test: all
	$(MAKE) --no-print-directory checks

clean:
	rm -rf $(B)
