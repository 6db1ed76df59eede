SIGNOFF ?= signoff
PYTHON ?= python3
OPENVAF ?= openvaf
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup model sparam test trim views plots crossings esd-bounds solver-check clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# ladder models, compiled from source; every simulation loads them ([spice] osdi)
model: build/model/doors_spdt.osdi build/model/doors_sp4t.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

# S-parameters of the whole switch at typical, with a table and a plot
sparam: setup model extract
	$(SIGNOFF) sim signoff/doors.toml sparam --corner tt --samples 0 --out build/sparam
	$(PYTHON) -m doors.plot build/sparam/spec/sparam/tt doc/sparam_tt.png

test: setup model extract
	$(PYTHON) -m pytest -q
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# trim search at 27 C and 1.2 V for each process of each product; writes trim/codes.csv and
# trim/codes_sp4t.csv. The searches run side by side, since each circuit fault's build waits on them.
TRIM_JOBS ?= 3
TRIM_PRODUCTS ?= doors doors_sp4t
TRIM_TABLE_doors := trim/codes.csv
TRIM_TABLE_doors_sp4t := trim/codes_sp4t.csv
TRIM_SOURCE_doors := extracted core
TRIM_SOURCE_doors_sp4t := extracted core
trim: model extract
	mkdir -p build/trim
	printf "%s\n" $(foreach config,$(TRIM_PRODUCTS),"$(config) tt tt" "$(config) ss slow_hot" "$(config) ff fast_hot") \
	    | xargs -L 1 -P $(TRIM_JOBS) sh -c \
	    '$(SIGNOFF) sim signoff/$$0.toml trim --corner $$2 --out build/trim/$$0/$$1 > build/trim/$$0_$$1.log'
	$(foreach config,$(TRIM_PRODUCTS),$(PYTHON) -m doors.trim $(TRIM_TABLE_$(config)) "$(TRIM_SOURCE_$(config))" \
	    tt=build/trim/$(config)_tt.log ss=build/trim/$(config)_ss.log ff=build/trim/$(config)_ff.log &&) true
	cat $(foreach config,$(TRIM_PRODUCTS),$(TRIM_TABLE_$(config)))

# datasheet plots from the last signoff runs of signoff/doors.toml and signoff/doors_sp4t.toml,
# and the layout picture
plots: setup layout
	$(PYTHON) -m doors.datasheet_plots build/signoff/doors doc
	$(PYTHON) -m doors.datasheet_plots build/signoff/doors_sp4t doc
	$(PYTHON) -m layout.picture

# what a chip team places the IP with, in build/views, for the SPDT and the SP4T: Touchstone of
# each corner and state, the drawn cells' GDS and the cores' LEF, the extracted switch netlist
# and the compiled model
VIEW_CONFIGS := doors doors_sp4t
VIEW_CORNERS := tt slow_cold slow_hot fast_hot
VIEW_JOBS ?= 2
views: setup model extract
	mkdir -p build/views/runs
	for config in $(VIEW_CONFIGS); do \
	    $(SIGNOFF) sim signoff/$$config.toml sparam -j $(VIEW_JOBS) --corner $$(echo $(VIEW_CORNERS) | tr ' ' ,) \
	        --samples 0 --out build/views/runs/$$config > build/views/runs/$$config.log \
	        || { echo "views: signoff sim of $$config failed, see build/views/runs/$$config.log"; exit 1; }; \
	done
	$(PYTHON) -m doors.views build/views/runs build/views $(VIEW_CORNERS)

# each block's shortest bench at the crossings beyond the signed-off corners, outside CI;
# the crossings run side by side, each one's benches one after another
CROSSINGS := fast_hot_low slow_bcs_hot slow_bcs_cold fast_wcs_cold fast_wcs_hot
CROSSING_BENCHES := device device_esd trim_bank idle sparam route esd
CROSSING_JOBS ?= 5
crossings: extract
	mkdir -p $(addprefix build/crossings/,$(CROSSINGS))
	printf "%s\n" $(CROSSINGS) | xargs -I CORNER -P $(CROSSING_JOBS) sh -c \
	    'status=0; for bench in $(CROSSING_BENCHES); do \
	        $(SIGNOFF) sim crossings/doors_crossings.toml $$bench --corner CORNER --samples 0 \
	            --out build/crossings/CORNER/$$bench > build/crossings/CORNER/$$bench.log 2>&1 \
	            || { echo "crossing CORNER: $$bench failed, see build/crossings/CORNER/$$bench.log"; status=1; }; \
	    done; exit $$status'; status=$$?; \
	grep -h "^[a-z_0-9]* [a-z_]*:" build/crossings/*/*.log; exit $$status

# RF-card bound of the worst 500 V zap at each corner, outside CI
BOUND_CORNERS := tt slow_cold slow_hot fast_hot
esd-bounds: model extract
	mkdir -p build/esd_bounds
	for corner in $(BOUND_CORNERS); do \
	    $(SIGNOFF) sim signoff/doors.toml esd_bounds --corner $$corner --samples 0 \
	        --out build/esd_bounds/$$corner > build/esd_bounds/$$corner.log || exit 1; \
	done
	grep "^vmax_500v_rfcard_v\|^worst 500v zap on" build/esd_bounds/*/spec/esd_bounds/*/command.log

# Each transient bench at its sign-off settings beside its reference decks, and sparam beside
# its AC runs, at every corner of both products where their rows run; prints each figure's
# difference against its tolerance. SOLVER_BENCHES, SOLVER_BENCHES_TT and SOLVER_OUT run a part
# of it into a folder of its own.
SOLVER_CONFIGS := doors doors_sp4t
SOLVER_CORNERS := tt,slow_cold,slow_hot,fast_hot
SOLVER_BENCHES ?= route esd esd_1kv sparam
SOLVER_BENCHES_TT ?= p1db
SOLVER_JOBS ?= 3
SOLVER_OUT ?= build/solver_check
solver-check: model extract
	mkdir -p $(SOLVER_OUT)
	printf "%s\n" $(SOLVER_CONFIGS) | xargs -I CONFIG -P 2 sh -c \
	    '$(SIGNOFF) sim signoff/CONFIG.toml $(SOLVER_BENCHES) $(SOLVER_BENCHES:=_reference) -j $(SOLVER_JOBS) \
	        --corner $(SOLVER_CORNERS) --samples 0 --out $(SOLVER_OUT)/CONFIG/corners \
	        > $(SOLVER_OUT)/CONFIG.log 2>&1 \
	    $(if $(SOLVER_BENCHES_TT),&& $(SIGNOFF) sim signoff/CONFIG.toml $(SOLVER_BENCHES_TT) $(SOLVER_BENCHES_TT:=_reference) \
	        -j $(SOLVER_JOBS) --corner tt --samples 0 --out $(SOLVER_OUT)/CONFIG/tt >> $(SOLVER_OUT)/CONFIG.log 2>&1) \
	    || { echo "solver check: signoff sim of CONFIG failed, see $(SOLVER_OUT)/CONFIG.log"; exit 1; }'
	$(PYTHON) -m doors.solver_check $(foreach config,$(SOLVER_CONFIGS),$(SOLVER_OUT)/$(config)/corners \
	    $(if $(SOLVER_BENCHES_TT),$(SOLVER_OUT)/$(config)/tt)) > $(SOLVER_OUT)/table.txt; status=$$?; \
	    cat $(SOLVER_OUT)/table.txt; exit $$status

clean:
	rm -rf build

# drawn cores, probes and SP4T driver; the cores' and the ESD probe's extractions with a well
# resistor per diode finger
.PHONY: layout extract
# The kit's PCell library writes its preprocessed modules to the temp folder and deletes them,
# so each KLayout run gets its own: fault builds run side by side.
layout:
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	    klayout -zz -r layout/doors_core.py; status=$$?; rm -rf $$tmp; exit $$status

extract: layout
	$(SIGNOFF) extract signoff/doors_core.toml doors_core doors_probe_esd -D own= -D own_esd=
	$(SIGNOFF) extract signoff/doors_sp4t_core.toml doors_sp4t_core -D own=
	$(PYTHON) -m layout.own_extraction
	$(PYTHON) -m layout.own_extraction build/extracted/doors_probe_esd.spice build/extracted/doors_probe_esd_own.spice
	$(PYTHON) -m layout.own_extraction build/extracted/doors_sp4t_core.spice build/extracted/doors_sp4t_core_own.spice
