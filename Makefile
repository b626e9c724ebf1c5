# SNEL regulator

CONFIG := signoff/snel.toml
GDS := build/gds/snel_core.gds
SIM := signoff sim $(CONFIG)
PLOTS := build/plots
PYTHON ?= python3

.PHONY: typ plots test unit signoff gds crossings corners mc model layout datasheet clean

# draw the core
gds: $(GDS)

$(GDS): layout/*.py
	$(PYTHON) layout/core.py $@

# check the drawn core: DRC, LVS, extraction and its rows
layout: $(GDS)
	signoff run signoff/core.toml

# run the whole regulator at tt
typ: $(GDS)
	$(SIM) dc loop psrr step startup --corner tt --samples 0 --at vdd=3.3 --at temp=27 --at code=0

# rerun the benches that the plots need, one output folder each, and redraw the plots and the core
plots: $(GDS)
	$(SIM) loop --corner tt,ff_hot --samples 0 --at code=0 --out $(PLOTS)/loop
	$(SIM) psrr --corner tt,ss_cold --samples 0 --at code=0 --out $(PLOTS)/psrr
	$(SIM) step --corner tt --samples 0 --at code=0 --out $(PLOTS)/step
	$(SIM) line --corner ss_cold --samples 0 --at iload=5e-3 --at code=0 --out $(PLOTS)/line
	$(SIM) startup --corner tt --samples 0 --at vdd=2.2,3.6 --at iload=1e-4,5e-3 --at temp=27 --at code=0 --out $(PLOTS)/startup
	$(SIM) dc --corner tt --samples 0 --at vdd=3.3 --at temp=-40,27,125 --at code=0 --out $(PLOTS)/dc
	$(SIM) change --corner tt --samples 0 --at code=3 --at iload=1e-4,5e-3 --out $(PLOTS)/change
	$(PYTHON) -m snel.plots $(PLOTS) doc/plots
	$(PYTHON) layout/picture.py $(GDS) doc/plots/core_layout.png

# run everything that CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: $(GDS)
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# sweeps outside CI, each writing its record in doc/
crossings: $(GDS)
	$(PYTHON) -m snel.sweep crossings --cases ss_hot_low ss_hot_high ff_cold_low ff_cold_high ff_hot_low \
		ss_fast_passives ff_slow_passives --out build/crossings --doc doc/crossings.rst

corners: $(GDS)
	$(PYTHON) -m snel.sweep corners --out build/corners --doc doc/corners.md

mc: $(GDS)
	$(PYTHON) -m snel.sweep mismatch --out build/mc --doc doc/mismatch.md

# fit the loop model at every corner and load, against the transistors
MODEL_RUN := signoff sim $(CONFIG) model --out build/model

model: $(GDS)
	$(MODEL_RUN)
	$(PYTHON) -m snel.report build/model/spec/model --doc doc/model.md --csv doc/model.csv \
		--plot doc/plots/model_bode.png --command "$(MODEL_RUN)"

# write doc/datasheet.md from the last runs of make signoff and make model
datasheet:
	$(PYTHON) -m snel.datasheet --out doc/datasheet.md --readme README.md

clean:
	rm -rf build
