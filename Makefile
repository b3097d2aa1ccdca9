VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# simulations at once in the records outside CI
JOBS ?= 2

.PHONY: setup gds model pytest signoff test typical coefficients crossings startup-mismatch startup-supply datasheet clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# the drawn core; the GDS stays in build/ and is never committed
gds: build/gds/core.gds

build/gds/core.gds: layout/core.py cells/core.spice cells/bmult.spice cells/bias.spice cells/trim.spice
	mkdir -p build/gds
	$(PYTHON_EXE) layout/core.py --out $@

# the verilog-a model of the macro, compiled for ngspice
model: build/trenva.osdi

build/trenva.osdi: veriloga/trenva.va
	mkdir -p build
	openvaf $< -o $@

pytest: setup
	$(PYTHON) -m pytest -q tests

# the drawn core's DRC, LVS and extraction run on a core or two beside the benches of the macro,
# and its log is printed once both have ended
signoff: setup gds model
	mkdir -p build/logs
	status=0; \
	signoff run signoff/core.toml > build/logs/signoff_core.log 2>&1 & core=$$!; \
	signoff run signoff/trenva.toml || status=1; \
	wait $$core || status=1; \
	cat build/logs/signoff_core.log; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# pytest runs beside the two sign-off runs instead of before them. Its log is printed after
# theirs, and a failure of any of the three fails the target.
test: setup gds model
	mkdir -p build/logs
	status=0; \
	$(PYTHON) -m pytest -q tests > build/logs/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$tests || status=1; \
	echo "pytest:"; cat build/logs/pytest.log; exit $$status

# the typical die alone, without the mismatch samples of the trim bench
typical: setup gds
	@echo "supply bench at tt: VREF at code 16 and supply current at code 0"
	signoff sim signoff/trenva.toml supply --corner tt
	@echo "trim bench at tt, no mismatch samples: the procedure's code and the trimmed TC"
	signoff sim signoff/trenva.toml trim --corner tt --samples 0 --out build/signoff/typical_trim

# the trim data that the package ships, from the trim bench's mismatch-free sweeps: the
# coefficients of tt, the default code and the one-temperature line over tt, ss_cold and ff_hot
TRIM_RUNS := build/coefficients/spec/trim
TRIM_DATA := src/trenva_trim/coefficients.json

coefficients: setup gds
	rm -rf build/coefficients
	signoff sim signoff/trenva.toml trim --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/coefficients
	$(VENV)/bin/trenva-trim fit --sweep $(TRIM_RUNS)/tt/sweep.txt --corner tt --out build/coefficients/tt.json
	$(VENV)/bin/trenva-trim ship --coefficients build/coefficients/tt.json \
		--readings tt=$(TRIM_RUNS)/tt/code16.txt \
		--readings ss_cold=$(TRIM_RUNS)/ss_cold/code16.txt \
		--readings ff_hot=$(TRIM_RUNS)/ff_hot/code16.txt \
		--generated-by "make coefficients: trenva-trim fit and ship on the mismatch-free sweeps of the trim bench (signoff sim, extracted core) at tt, ss_cold and ff_hot; do not edit" \
		--out $(TRIM_DATA)

# records outside CI: the record is written first, then signoff's status is passed on
crossings: setup gds
	signoff sim records/crossings.toml supply line psrr startup trim -j $(JOBS) --out build/records/crossings; \
	status=$$?; \
	$(PYTHON) records/record.py crossings build/records/crossings doc/crossings.rst || exit 1; \
	exit $$status

startup-mismatch: setup gds
	signoff sim records/startup_mismatch.toml startup -j $(JOBS) --out build/records/startup_mismatch; \
	status=$$?; \
	$(PYTHON) records/record.py startup-mismatch build/records/startup_mismatch doc/startup_mismatch.rst || exit 1; \
	exit $$status

# start-up with supply ramps of 1 us and 5 ms, after brownouts and through supply dips, outside CI
startup-supply: setup gds
	signoff sim records/startup_supply.toml ramp brownout dip -j $(JOBS) --out build/records/startup_supply; \
	status=$$?; \
	$(PYTHON) records/record.py startup-supply build/records/startup_supply doc/startup_supply.rst || exit 1; \
	exit $$status

# curves and tables of the datasheet, outside CI; reads the trim samples of a whole `make signoff`
datasheet: setup gds
	$(PYTHON) -m pip install --quiet -e '.[plots]'
	signoff sim records/datasheet.toml curves startup_wave psrr_sweep --corner tt,ss_cold,ff_hot --out build/datasheet -j $(JOBS)
	$(PYTHON) records/plots.py --runs build/datasheet --signoff build/signoff/trenva --core build/signoff/core

clean:
	rm -rf build
