VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup cells pytest signoff test typical clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

cells:
	python3 cells/generate.py

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup cells
	signoff run signoff/trenva.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: pytest signoff

typical: setup cells
	signoff sim signoff/trenva.toml supply --corner tt
	signoff sim signoff/trenva.toml trim --corner tt

clean:
	rm -rf build
