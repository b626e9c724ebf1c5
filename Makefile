# SNEL regulator

CONFIG := signoff/snel.toml
GDS := build/gds/snel_core.gds
PASS_GDS := build/gds/snel_pass.gds
COUT_GDS := build/gds/snel_cout.gds
MACRO_GDS := build/gds/snel.gds
MACRO_LEF := build/lef/snel.lef
PASS_NETLIST := build/extracted/snel_pass_merged.spice
DRAWN := $(GDS) $(PASS_GDS) $(COUT_GDS) $(PASS_NETLIST)
SIM := signoff sim $(CONFIG)
PLOTS := build/plots
PYTHON ?= python3

.PHONY: typ plots test unit signoff gds macro crossings corners mc model layout datasheet clean

# draw the core, the pass device and Cout
gds: $(DRAWN)

$(GDS): layout/*.py
	$(PYTHON) layout/core.py $@

$(PASS_GDS): layout/*.py
	$(PYTHON) layout/pass_device.py $@

$(COUT_GDS): layout/*.py
	$(PYTHON) layout/cout.py $@

# Merge the pass device's extracted fingers, which signoff then simulates. Magic
# extracts no gate fringe to the diffusion, yet writes pre_layout=0, which takes
# it out of the model, so the merged device keeps the model's own fringe.
$(PASS_NETLIST): $(PASS_GDS) cells/snel_pass.sp snel/fingers.py
	signoff extract signoff/pass.toml snel_pass
	$(PYTHON) -m snel.fingers build/extracted/snel_pass.spice $@ --cell snel_pass --pre-layout 1

# assemble the macro and write its LEF
macro: $(MACRO_GDS) $(MACRO_LEF)

$(MACRO_GDS): layout/*.py
	$(PYTHON) layout/macro.py $@

$(MACRO_LEF): $(MACRO_GDS) layout/lef.py
	$(PYTHON) layout/lef.py $< snel $@

# check the drawn blocks and the macro: DRC, LVS, extraction, LEF and their rows
layout: $(DRAWN) macro
	signoff run signoff/core.toml
	signoff run signoff/pass.toml
	signoff run signoff/cout.toml
	signoff run signoff/macro.toml

# run the whole regulator at tt
typ: $(DRAWN)
	$(SIM) dc loop psrr step startup limit short release --corner tt --samples 0 --at vdd=3.3 --at temp=27 --at code=0

# rerun the benches that the plots need, one output folder each, and redraw the plots and the core
plots: $(DRAWN) macro
	$(SIM) loop --corner tt,ff_hot --samples 0 --at code=0 --out $(PLOTS)/loop
	$(SIM) psrr --corner tt,ss_cold --samples 0 --at code=0 --out $(PLOTS)/psrr
	$(SIM) step --corner tt --samples 0 --at code=0 --out $(PLOTS)/step
	$(SIM) line --corner ss_cold --samples 0 --at iload=5e-3 --at code=0 --out $(PLOTS)/line
	$(SIM) startup --corner tt --samples 0 --at vdd=2.2,3.6 --at iload=1e-4,5e-3 --at temp=27 --at code=0 --out $(PLOTS)/startup
	$(SIM) dc --corner tt --samples 0 --at vdd=3.3 --at temp=-40,27,125 --at code=0 --out $(PLOTS)/dc
	$(SIM) change --corner tt --samples 0 --at code=3 --at iload=1e-4,5e-3 --out $(PLOTS)/change
	$(SIM) release --corner tt --samples 0 --at iload=1e-4,5e-3 --out $(PLOTS)/release
	$(PYTHON) -m snel.plots $(PLOTS) doc/plots
	$(PYTHON) layout/picture.py $(GDS) doc/plots/core_layout.png
	$(PYTHON) layout/picture.py $(MACRO_GDS) doc/plots/macro_layout.png

# run everything that CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# signoff gives each planted fault an equal share of its jobs, and with five
# faults in snel.toml the default of one job a core leaves one each, so the
# configurations run with two jobs more than the cores
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) + 2 )))

signoff: $(DRAWN) macro
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run -j $(SIGNOFF_JOBS) $$config"; \
		start=$$(date +%s); \
		signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
		echo "time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# sweeps outside CI, each writing its record in doc/
crossings: $(DRAWN)
	$(PYTHON) -m snel.sweep crossings --cases ss_hot_low ss_hot_high ff_cold_low ff_cold_high ff_hot_low \
		ss_fast_passives ff_slow_passives --out build/crossings --doc doc/crossings.rst

corners: $(DRAWN)
	$(PYTHON) -m snel.sweep corners --out build/corners --doc doc/corners.md

mc: $(DRAWN)
	$(PYTHON) -m snel.sweep mismatch --out build/mc --doc doc/mismatch.md

# fit the loop model at every corner and load, against the transistors
MODEL_RUN := signoff sim $(CONFIG) model --out build/model

model: $(DRAWN)
	$(MODEL_RUN)
	$(PYTHON) -m snel.report build/model/spec/model --doc doc/model.md --csv doc/model.csv \
		--plot doc/plots/model_bode.png --command "$(MODEL_RUN)"

# write doc/datasheet.md from the last runs of make signoff and make model
datasheet:
	$(PYTHON) -m snel.datasheet --out doc/datasheet.md --readme README.md

clean:
	rm -rf build
