# diequad: build, test and sign off

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

# Put this folder's own sources first on the import path. The editable install's
# .pth names the checkout that made the venv, so a venv copied along with the
# project would otherwise import the original's sources, unpatched.
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all ppf3 gmc_inv gmc_lpf views gmid inverter-study check-layout test pytest mypy signoff figures crossings gmc-crossings pending lock clean

all: ppf3

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

# Main job: the default 0.95 GHz to 2.15 GHz filter
ppf3: $(STAMP)
	$(BIN)/diequad ppf3 --out build/ppf3

# Inverter transconductor cell of the gm-C low-pass, sized from the gm/ID tables
gmc_inv: $(STAMP)
	$(BIN)/diequad inverter --out build/gmc_lpf

# gm-C low-pass with its supply loop, sized from the gm/ID tables
gmc_lpf: $(STAMP)
	$(BIN)/diequad gmc-lpf --out build/gmc_lpf

views: ppf3 gmc_inv gmc_lpf

# Regenerate the committed gm/ID tables of sg13_lv_nmos and sg13_lv_pmos
gmid: $(STAMP)
	$(BIN)/diequad gmid --out src/diequad/gmc/tables --work build/gmid

# Inverter study of doc/gmc_inverter_study.rst, never run by CI
inverter-study: $(STAMP)
	@mkdir -p build
	$(BIN)/diequad inverter-study --work build/inverter_study > build/inverter_study.txt
	@cat build/inverter_study.txt

# R-C path lengths, via counts and the ground strap, read from the GDS
check-layout: views
	$(BIN)/diequad check-layout build/ppf3/ppf3.gds

pytest: $(STAMP)
	$(BIN)/pytest -q -s

mypy: $(STAMP)
	$(BIN)/mypy

signoff: views
	signoff run signoff/ppf3.toml
	@$(MAKE) --no-print-directory figures
	signoff run signoff/gmc_lpf.toml

# Print the four bench figures of every corner and mismatch sample of the last run
figures:
	@test -d build/signoff/ppf3/spec/ac || { echo "figures: no signoff run in build/signoff/ppf3" >&2; exit 1; }
	@echo "ppf3 ac figures by run:"
	@for run in $$(ls -v build/signoff/ppf3/spec/ac); do \
		printf '  %-14s' "$$run"; \
		grep -E '^(amp_imbalance_db|phase_error_deg|irr_min_dbc|loss_db) =' build/signoff/ppf3/spec/ac/$$run/run.log \
			| awk '{ printf "  %s %.4f", $$1, $$3 }'; \
		echo; \
	done

# Crossed rppd and MIM corners beside typical, never run by CI
CROSSINGS := tt,low_r_high_c_cold,low_r_high_c_room,low_r_high_c_hot,high_r_low_c_cold,high_r_low_c_room,high_r_low_c_hot

crossings: views
	signoff sim benches/ppf3_crossings.toml ac --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings

# gm-C low-pass at crossed corners, never run by CI
GMC_CROSSINGS := slow_cold_high_vdd,fast_hot_low_vdd,slow_fast_passives,slow_cold_fast_passives,fast_slow_passives,fast_hot_slow_passives

gmc-crossings: gmc_lpf
	signoff sim benches/gmc_lpf_crossings.toml ac --corner $(GMC_CROSSINGS) --samples 0 -j 3 --out build/gmc_crossings
	signoff sim benches/gmc_lpf_crossings.toml startup --corner $(GMC_CROSSINGS) --samples 0 -j 3 --out build/gmc_crossings_startup

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: views pytest mypy check-layout signoff pending

# Copy the locked specification; CI never runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
