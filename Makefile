SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup sparam test trim clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# S-parameters of the whole switch at typical, with a table and a plot
sparam: setup
	$(SIGNOFF) sim signoff/doors.toml sparam --corner tt --samples 0 --out build/sparam
	$(PYTHON) -m doors.plot build/sparam/spec/sparam/tt doc/sparam_tt.png

test: setup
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

clean:
	rm -rf build
