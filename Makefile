# diequad: build, test and sign off

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

.PHONY: all ppf3 views test pytest mypy signoff pending lock clean

all: ppf3

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

# Main job: the default 0.95 GHz to 2.15 GHz filter
ppf3: $(STAMP)
	$(BIN)/diequad ppf3 --out build/ppf3

views: ppf3

pytest: $(STAMP)
	$(BIN)/pytest -q

mypy: $(STAMP)
	$(BIN)/mypy

signoff: views
	signoff run signoff/ppf3.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: views pytest mypy signoff pending

# Copy the locked specification; CI never runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
