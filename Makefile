PYTHON_SYSTEM := /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
VENV_STAMP := $(VENV)/.requirements
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT := build/gds/salquad_core.gds
DAC := build/cells/salquad_dac.spice
CORNER ?= tt
BENCH ?=

export PIP_CACHE_DIR ?= $(CURDIR)/build/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK ?= 1

.PHONY: venv test gmid ctrl sim mismatch mismatch-tone crossings signoff layout layout-picture clean

venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	$(PYTHON_SYSTEM) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --no-input -r requirements.txt
	touch $@

# pytest exits with 5 when it collects nothing, which must fail as well
test: venv
	@$(PYTHON) -m pytest -q; status=$$?; \
	if [ $$status -eq 5 ]; then echo "test: pytest collected no test" >&2; fi; \
	exit $$status

layout: $(LAYOUT)

# the committed bank netlist is compared with this one by signoff
$(DAC): cells/salquad_dac.py
	mkdir -p $(dir $@)
	$(PYTHON_SYSTEM) cells/salquad_dac.py $@

$(LAYOUT): layout/salquad_core.py $(wildcard cells/*.spice) $(VENV_STAMP)
	$(PYTHON) layout/salquad_core.py

layout-picture: $(LAYOUT)
	klayout -zz -r layout/salquad_core_picture.py

gmid: venv
	$(PYTHON) sizing/gmid.py

ctrl:
	bash benches/ctrl_bench.sh

sim: venv layout
	@test -n "$(BENCH)" || { echo "sim: set BENCH, for example make sim BENCH=ac" >&2; exit 1; }
	signoff sim signoff/salquad.toml $(BENCH) --corner $(CORNER)

mismatch: venv layout
	PYTHONPATH=. $(PYTHON) sweeps/mismatch.py

mismatch-tone: venv layout
	PYTHONPATH=. $(PYTHON) sweeps/mismatch_tone.py

crossings: venv layout
	PYTHONPATH=. $(PYTHON) sweeps/crossings.py

# every configuration runs even after a failure
signoff: venv layout $(DAC)
	@status=0; \
	if [ -z "$(CONFIGS)" ]; then \
		echo "signoff: no configuration in signoff/ besides the limits files" >&2; status=1; \
	fi; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; result=$$?; \
		if [ $$result -ne 0 ]; then \
			echo "signoff: $$config exited with status $$result" >&2; status=1; \
		fi; \
	done; \
	echo "== signoff/pending"; \
	if [ -f signoff/pending ]; then cat signoff/pending; \
	else echo "signoff: signoff/pending is missing" >&2; status=1; fi; \
	exit $$status

clean:
	rm -rf build
