# asyield: topology -> layout -> extraction -> simulation -> views.
# `make lib` builds the library with its defaults; `make test` runs the tests.
SHELL := /bin/bash
VENV  ?= .venv
PY    := $(VENV)/bin/python
CELLS ?= $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/topology.toml))))
export PDK_ROOT ?= /opt/pdk
# Python packages the project imports (installed into the venv, pinned).
PIP_PKGS := gdstk==1.0.2 numpy==2.4.6 scipy==1.17.1 pytest==9.2.0 matplotlib==3.10.8

.PHONY: lib venv layout size drc extract lvs function delay mcgate mc estimator char views lef datasheet \
        block xor bench chain chain-report supply test clean

lib: views

venv: $(VENV)/.done
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q $(PIP_PKGS)
	touch $@

layout size drc extract lvs function delay mcgate char lef datasheet xor: venv
	$(PY) -m asyield $@ $(CELLS)

# The full Monte Carlo: spec.full_samples per corner and the temperature sweep.
mc: venv
	$(PY) -m asyield mc $(CELLS)

# The yield estimator (asyield.estimate) against 10,000-sample plain Monte Carlo of a fixed population
# (inv_1, nand2_1 and nor2_1 at the sizes of estimator_validation.POPULATION, sf_125C, 0.50 V, where
# the counted rates are near the target), and every committed cell's CI gate under each estimator:
# reports/estimator.md.
estimator: venv
	$(PY) -m asyield.estimator_validation --report

# Every committed view, rebuilt from committed sources (topology, rules, sizing report).
views: venv
	$(PY) -m asyield views $(CELLS)

block: venv
	$(PY) -m asyield block inv_1

bench: venv
	$(PY) -m asyield bench $(CELLS)

# The 11-stage FO4 chain of inv_1 (asyield.chain): `make chain VDD=0.45 WIDTHS=n=42,p=42` prints its
# figures (VDD default: the library's supply; WIDTHS default: the committed sizing);
# `make chain-report` writes reports/supply/chain_check.md.
VDD ?=
WIDTHS ?=
chain: venv
	$(PY) -m asyield chain $(if $(VDD),--vdd $(VDD)) $(if $(WIDTHS),--widths $(WIDTHS))

chain-report: venv
	$(PY) -m asyield chain --report

# The supply (asyield.supply): the constant-yield minimum-energy sweep of the chain, 0.30-0.70 V in
# 25 mV steps, every point sized by the library's search; reports/supply/sweep.{toml,md} and
# build/supply/sweep.png. Points already run are kept in build/supply/points (FRESH=1 reruns them).
supply: venv
	$(PY) -m asyield supply --report $(if $(FRESH),--fresh)

test: venv
	$(PY) -m pytest -q --durations=40 tests

clean:
	rm -rf build
