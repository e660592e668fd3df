# apd_lna

CONFIG := signoff/apd_lna.toml
BENCHES := sparam noise twotone linearizer cmrr powerup function trim
PYTHON := python3

.PHONY: all tt test signoff sweep pending clean

all: test tt

# typical-corner benches and the results table
tt:
	@for bench in $(BENCHES); do \
		echo "tt: $$bench"; \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	$(PYTHON) doc/results_table.py build/signoff > doc/results_tt.md
	@cat doc/results_tt.md

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# recorded two-tone level sweep on the transistors at tt
sweep:
	$(PYTHON) doc/level_sweep.py

pending:
	@cat signoff/pending

clean:
	rm -rf build
