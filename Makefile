VENV := .venv
PYTHON := $(VENV)/bin/python

# signoff runs `adpole bench` in copies of the project for its faults, so the package
# is imported from the current folder rather than from the installed tree
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := .
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

# workers of make run, each one process with one ngspice thread
JOBS ?= 2

.PHONY: run test corners clean

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# the verdict is printed after a failed bench as well, and counts its missing results as a fail
run: $(VENV)/installed
	$(PYTHON) -m adpole.characterise --corners tt --jobs $(JOBS)
	$(PYTHON) -m adpole run --corners tt --jobs $(JOBS); status=$$?; $(PYTHON) -m adpole verdict --corner tt && exit $$status

# the stage benches time their paths on the project's Liberty, so it is written and signed off first
test: $(VENV)/installed
	$(PYTHON) -m pytest -q
	$(PYTHON) -m adpole.characterise --corners tt ss ff --jobs 2
	signoff run signoff/lpflow.toml
	$(PYTHON) -m adpole.liberty_report
	signoff run signoff/stages.toml
	$(PYTHON) -m adpole.kitsta build/signoff/stages/report.json signoff/pending
	$(PYTHON) -m adpole select --check --stages buf1
	$(PYTHON) -m adpole baseline check --corner tt
	$(PYTHON) -m adpole baseline check --corner ss
	$(PYTHON) -m adpole baseline check --corner ff
	$(PYTHON) -m adpole.synth
	$(PYTHON) -m adpole.characterise --kit ihp-sg13g2 --corners typ slow fast --jobs 2
	signoff run signoff/sg13g2.toml
	$(PYTHON) -m adpole.liberty_report --kit ihp-sg13g2
	$(PYTHON) -m adpole.synth --kit ihp-sg13g2
	signoff run signoff/sg13g2_stages.toml
	$(PYTHON) -m adpole.kitsta build/signoff/sg13g2_stages/report.json signoff/pending --kit ihp-sg13g2
	$(PYTHON) -m adpole select --kit ihp-sg13g2 --check --stages sgbuf1
	$(PYTHON) -m adpole baseline check --corner typ
	$(PYTHON) -m adpole baseline check --corner slow
	$(PYTHON) -m adpole baseline check --corner fast

# every corner that the kits ship a Liberty for, kept out of make test
corners: $(VENV)/installed
	$(PYTHON) -m adpole.characterise --corners all
	$(PYTHON) -m adpole.characterise --kit ihp-sg13g2 --corners all
	signoff run signoff/lpflow_corners.toml
	signoff run signoff/sg13g2_corners.toml
	$(PYTHON) -m adpole.liberty_report --corners all --signoff build/signoff/lpflow_corners --output build/reports/liberty_corners
	$(PYTHON) -m adpole.liberty_report --kit ihp-sg13g2 --corners all --signoff build/signoff/sg13g2_corners --output build/reports/liberty_sg13g2_corners
	$(PYTHON) -m adpole.synth --corners all
	$(PYTHON) -m adpole.synth --kit ihp-sg13g2 --corners all

clean:
	rm -rf build
