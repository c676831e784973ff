VENV := .venv
PYTHON := $(VENV)/bin/python
STAGES := buf1 buf16

# signoff runs `adpole bench` in copies of the project for its faults, so the package
# is imported from the current folder rather than from the installed tree
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := .
export OMP_NUM_THREADS := 1

.PHONY: run test extract clean

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

extract: $(VENV)/installed
	signoff extract signoff/stages.toml

run: extract
	$(PYTHON) -m adpole run --stages $(STAGES) --corners tt

test: extract
	$(PYTHON) -m pytest -q
	$(PYTHON) -m adpole select --check --stages $(STAGES)
	signoff run signoff/stages.toml

clean:
	rm -rf build
