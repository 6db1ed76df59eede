SIGNOFF ?= signoff
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup sparam test trim crossings clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# S-parameters of the whole switch at typical, with a table and a plot
sparam: setup extract
	$(SIGNOFF) sim signoff/doors.toml sparam --corner tt --samples 0 --out build/sparam
	$(PYTHON) -m doors.plot build/sparam/spec/sparam/tt doc/sparam_tt.png

test: setup extract
	$(PYTHON) -m pytest -q
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# trim search at 27 C and 1.2 V for each process; writes trim/codes.csv
trim:
	mkdir -p build/trim
	$(SIGNOFF) sim signoff/doors.toml trim --corner tt --out build/trim/tt > build/trim/tt.log
	$(SIGNOFF) sim signoff/doors.toml trim --corner slow_hot --out build/trim/ss > build/trim/ss.log
	$(SIGNOFF) sim signoff/doors.toml trim --corner fast_hot --out build/trim/ff > build/trim/ff.log
	$(PYTHON) -m doors.trim tt=build/trim/tt.log ss=build/trim/ss.log ff=build/trim/ff.log
	cat trim/codes.csv

# each block's shortest bench at the crossings beyond the signed-off corners, outside CI
CROSSINGS := fast_hot_low slow_bcs_hot slow_bcs_cold fast_wcs_cold fast_wcs_hot
crossings: extract
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	    for bench in device device_esd trim_bank idle sparam route esd; do \
	        $(SIGNOFF) sim crossings/doors_crossings.toml $$bench --corner $$corner --samples 0 \
	            --out build/crossings/$$corner/$$bench > build/crossings/$$corner/$$bench.log 2>&1 || true; \
	    done; \
	done
	grep -h "^[a-z_0-9]* [a-z_]*:" build/crossings/*/*.log

clean:
	rm -rf build

# drawn core and probe; the core's extraction with a well resistor per diode finger
.PHONY: layout extract
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/doors_core.py

extract: layout
	$(SIGNOFF) extract signoff/doors_core.toml doors_core -D own=
	$(PYTHON) -m layout.own_extraction
