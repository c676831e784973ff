VENV := .venv
PYTHON := $(VENV)/bin/python

# signoff runs `adpole bench` in copies of the project for its faults, so the package
# is imported from the current folder rather than from the installed tree
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := .
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: run test clean

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

run: $(VENV)/installed
	$(PYTHON) -m adpole run --corners tt

test: $(VENV)/installed
	$(PYTHON) -m pytest -q
	signoff run signoff/stages.toml
	$(PYTHON) -m adpole select --check

clean:
	rm -rf build
