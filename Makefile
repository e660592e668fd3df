# apd_lna

CONFIG := signoff/apd_lna.toml
BENCHES := sparam noise twotone linearizer cmrr powerup function trim model bias
PYTHON := python3

.PHONY: all tt test signoff sweep touchstone settled tolerance tracking compression model-sweep curves pending clean layout layout-png model

all: test tt

# typical-corner benches and the results table
# A bench with a missed row or an error is named at the end, after the table.
tt: layout model
	@missed=""; \
	for bench in $(BENCHES); do \
		echo "tt: $$bench"; \
		signoff sim $(CONFIG) $$bench --corner tt || missed="$$missed $$bench"; \
	done; \
	$(PYTHON) doc/results_table.py build/signoff > doc/results_tt.md || exit 1; \
	cat doc/results_tt.md; \
	if [ -n "$$missed" ]; then echo "tt: missed rows or errors in:$$missed"; exit 1; fi

test:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	signoff run signoff/lna_core.toml
	signoff run signoff/bias_cgm.toml
	signoff run $(CONFIG)
	signoff run signoff/crossings.toml

# recorded two-tone level sweep at tt and ff_cold, extracted core and main bias
sweep: layout
	signoff extract signoff/lna_core.toml lna_core
	signoff extract signoff/bias_cgm.toml bias_cgm
	$(PYTHON) doc/level_sweep.py

# behavioural core, compiled for ngspice
model: build/model/lna_core.osdi

build/model/lna_core.osdi: model/lna_core.va
	mkdir -p build/model
	openvaf model/lna_core.va -o $@

# level sweeps and compression on the behavioural core at every corner
model-sweep: layout model
	signoff extract signoff/bias_cgm.toml bias_cgm
	$(PYTHON) doc/model_sweep.py

# S-parameter files of the five locked corners, extracted core and main bias
touchstone: layout model
	signoff extract signoff/lna_core.toml lna_core
	signoff extract signoff/bias_cgm.toml bias_cgm
	$(PYTHON) doc/touchstone.py

# two-tone IIP3 after 30 ns and after 200 ns at tt, extracted core and main bias
settled: layout
	signoff extract signoff/lna_core.toml lna_core
	signoff extract signoff/bias_cgm.toml bias_cgm
	$(PYTHON) doc/settled_iip3.py

# two-tone tolerance ladder at tt and ff_cold, extracted core and main bias
tolerance: layout
	signoff extract signoff/lna_core.toml lna_core
	signoff extract signoff/bias_cgm.toml bias_cgm
	$(PYTHON) doc/twotone_tolerance.py

# S21 and IIP3 with the drawn constant-gm bias and with an ideal source, every corner and crossing
tracking: layout
	signoff extract signoff/lna_core.toml lna_core
	signoff extract signoff/bias_cgm.toml bias_cgm
	$(PYTHON) doc/bias_tracking.py

# single-tone compression at tt, extracted core and main bias
compression: layout
	signoff extract signoff/lna_core.toml lna_core
	signoff extract signoff/bias_cgm.toml bias_cgm
	$(PYTHON) doc/compression.py

# S21, S11 and noise figure against frequency for the datasheet
curves: touchstone
	$(PYTHON) doc/curves.py

# core and main bias layouts, drawn by their klayout.db scripts
layout:
	$(PYTHON) layout/lna_core.py build/gds/lna_core.gds
	$(PYTHON) layout/bias_cgm.py build/gds/bias_cgm.gds

# pictures of the core and main bias layouts for the documents
layout-png: layout
	$(PYTHON) doc/layout_png.py build/gds/lna_core.gds doc/layout.png
	$(PYTHON) doc/layout_png.py build/gds/bias_cgm.gds doc/layout_bias_cgm.png

pending:
	@cat signoff/pending

clean:
	rm -rf build
