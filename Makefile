# SNEL regulator

CONFIG := signoff/snel.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3

.PHONY: typ plots test unit signoff corners mc model layout datasheet clean

# run the whole regulator at tt
typ:
	$(SIM) dc loop psrr step startup --corner tt --samples 0 --at vdd=3.3 --at temp=27

# redraw the README plots from fresh tt runs
plots:
	$(SIM) loop step --corner tt --samples 0 --out build/plots
	$(PYTHON) -m snel.plots build/plots/spec doc/plots

# run everything that CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

corners mc model layout datasheet:
	@echo "make $@ is not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
