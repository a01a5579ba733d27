PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)

.PHONY: run test venv ci signoff bench clean

$(BIN)/ridge-bias: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

venv: $(BIN)/ridge-bias

# ridge-bias all writes signoff/ridge_grid.toml from the corners and biases of its run, and
# signoff/fbb_gen_grid.toml and signoff/fbb_levels_grid.toml from the operating points of its generator study
run: venv
	$(BIN)/ridge-bias --jobs $(JOBS) all
	$(BIN)/ridge-bias --jobs $(JOBS) generator --kit sg13g2
	$(BIN)/ridge-bias compare-kits
	signoff run signoff/ridge_run.toml
	signoff run signoff/ridge_grid.toml
	signoff run signoff/fbb_gen_grid.toml
	signoff run signoff/fbb_levels_grid.toml
	signoff run signoff/fbb_gen_sg13g2.toml
	signoff run signoff/ridge_plain.toml
	$(BIN)/ridge-bias report --signoff ridge_run
	$(BIN)/ridge-bias report --plain

test: venv
	$(BIN)/pytest -q
	$(BIN)/ridge-bias --jobs $(JOBS) ci
	$(BIN)/pytest -q -m built
	signoff run signoff/ridge.toml
	signoff run signoff/ridge_low.toml
	signoff run signoff/fbb_gen.toml
	signoff run signoff/fbb_levels.toml
	$(BIN)/ridge-bias compare-kits
	signoff run signoff/fbb_gen_sg13g2.toml
	$(BIN)/ridge-bias report

bench: venv
	$(BIN)/python scripts/bench_table.py --jobs $(JOBS)

clean:
	rm -rf build
