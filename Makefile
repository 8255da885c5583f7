PYTHON_SYSTEM := /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
VENV_STAMP := $(VENV)/.requirements
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_CONFIG := signoff/salquad.toml
SIGNOFF_LOGS := build/signoff-logs
BLOCKS := salquad_core salquad_bias salquad_vcm
BANKS := build/gds/salquad_bank.gds build/gds/salquad_dac_ref.gds
LAYOUT := $(BLOCKS:%=build/gds/%.gds) $(BANKS) build/gds/salquad.gds
LEF := build/lef/salquad.lef
DAC := build/cells/salquad_dac.spice
MODEL := build/model/model.osdi
PLOTS := build/plots
CORNER ?= tt
BENCH ?=

export PIP_CACHE_DIR ?= $(CURDIR)/build/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK ?= 1

.PHONY: venv test gmid ctrl flow ctrl-netlist model model-thd trim-table sim mismatch mismatch-tone crossings signoff layout lef layout-picture plots clean

venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	$(PYTHON_SYSTEM) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --no-input -r requirements.txt
	touch $@

# pytest exits with 5 when it collects nothing, which must fail as well. the lef tests read the drawn top's abstract
test: venv $(LEF)
	@$(PYTHON) -m pytest -q; status=$$?; \
	if [ $$status -eq 5 ]; then echo "test: pytest collected no test" >&2; fi; \
	exit $$status

layout: $(LAYOUT)

# the committed bank netlist is compared with this one by signoff
$(DAC): cells/salquad_dac.py
	mkdir -p $(dir $@)
	$(PYTHON_SYSTEM) cells/salquad_dac.py $@

# each block's script reads its cells' netlists, and the top reads the blocks' gds
build/gds/%.gds: layout/%.py layout/pieces.py $(wildcard cells/*.spice) $(VENV_STAMP)
	$(PYTHON) $<

# the bank cells are leaves of their own configuration, and the core's drawing places them
$(BANKS) &: layout/salquad_dac.py layout/pieces.py cells/salquad_dac.spice $(VENV_STAMP)
	$(PYTHON) layout/salquad_dac.py

build/gds/salquad_core.gds: layout/salquad_dac.py

build/gds/salquad.gds: layout/salquad.py $(BLOCKS:%=build/gds/%.gds) $(VENV_STAMP)
	$(PYTHON) layout/salquad.py

lef: $(LEF)

# magic writes the abstract from the drawn top; its pins are the port stubs at the edge
$(LEF): build/gds/salquad.gds layout/salquad_lef.tcl
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/salquad_lef.tcl \
		>build/lef/magic.log 2>&1 || { tail -n 30 build/lef/magic.log >&2; exit 1; }
	@test -s $@ || { echo "lef: magic wrote no $@" >&2; exit 1; }

model: $(MODEL)

# signoff loads the compiled model but never builds it
$(MODEL): model/salquad.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

layout-picture: $(LAYOUT)
	klayout -zz -r layout/picture.py

gmid: venv
	$(PYTHON) sizing/gmid.py

ctrl:
	bash benches/ctrl_bench.sh

ORFS_HOME := $(or $(FLOW_HOME),/opt/orfs/flow)
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_NETLIST := build/ctrl/salquad_ctrl.spice
CTRL_SYNTH := build/ctrl/synth
CTRL_SYNTH_RESULTS := $(CTRL_SYNTH)/results/ihp-sg13g2/salquad_ctrl/base

flow:
	bash flow/ctrl_flow.sh

ctrl-netlist: $(CTRL_NETLIST)

# the flow's own synthesis, written out in the kit's cells for ngspice
$(CTRL_NETLIST): rtl/salquad_ctrl.sv flow/config.mk flow/salquad_ctrl.sdc flow/ctrl_cdl.tcl flow/ctrl_spice.py
	@test -f $(ORFS_HOME)/Makefile || { echo "ctrl-netlist: no OpenROAD flow at $(ORFS_HOME), set FLOW_HOME" >&2; exit 1; }
	@test -f $(STDCELL)/cdl/sg13g2_stdcell.cdl || { echo "ctrl-netlist: no sg13g2_stdcell under $(STDCELL), set PDK_ROOT" >&2; exit 1; }
	rm -rf $(CTRL_SYNTH)
	mkdir -p $(CTRL_SYNTH)
	FLOW_HOME=$(ORFS_HOME) $(MAKE) -C $(CTRL_SYNTH) -f $(ORFS_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(CTRL_SYNTH) synth \
		>$(CTRL_SYNTH)/synth.log 2>&1 || { tail -n 30 $(CTRL_SYNTH)/synth.log >&2; exit 1; }
	SYNTH_ODB=$(CTRL_SYNTH_RESULTS)/1_synth.odb CDL_MASTERS=$(STDCELL)/cdl/sg13g2_stdcell.cdl \
		CDL_OUT=$(CTRL_SYNTH)/salquad_ctrl.cdl openroad -exit -no_init flow/ctrl_cdl.tcl \
		>$(CTRL_SYNTH)/cdl.log 2>&1 || { tail -n 30 $(CTRL_SYNTH)/cdl.log >&2; exit 1; }
	$(PYTHON_SYSTEM) flow/ctrl_spice.py $(CTRL_SYNTH)/salquad_ctrl.cdl $(STDCELL)/spice/sg13g2_stdcell.spice $@

sim: venv layout
	@test -n "$(BENCH)" || { echo "sim: set BENCH, for example make sim BENCH=ac" >&2; exit 1; }
	signoff sim signoff/salquad.toml $(BENCH) --corner $(CORNER)

mismatch: venv layout
	PYTHONPATH=. $(PYTHON) sweeps/mismatch.py

mismatch-tone: venv layout
	PYTHONPATH=. $(PYTHON) sweeps/mismatch_tone.py

crossings: venv layout
	PYTHONPATH=. $(PYTHON) sweeps/crossings.py

model-thd: venv layout $(MODEL)
	PYTHONPATH=. $(PYTHON) sweeps/model_records.py thd

trim-table: venv layout $(MODEL)
	PYTHONPATH=. $(PYTHON) sweeps/model_records.py trim

# a missed row makes signoff sim exit with 1 and still leaves its curves, so only
# a higher status stops here. plots.py fails on a run that printed no figures.
plots: venv layout $(MODEL)
	signoff sim signoff/salquad.toml ac --corner tt,slow_cold,slow_hot,fast_cold,fast_hot \
		--samples 0 --at code=18 -j 2 --out $(PLOTS)/ac || [ $$? -eq 1 ]
	signoff sim signoff/salquad.toml responses tuning noise model --corner tt \
		--samples 0 --at code=18 -j 2 --out $(PLOTS)/tt || [ $$? -eq 1 ]
	PYTHONPATH=. $(PYTHON) doc/plots.py --runs $(PLOTS)

# every configuration runs even after a failure. the whole filter's run leaves cores idle while its
# longest benches finish, so it runs beside the others, and its output is printed after theirs
signoff: venv layout lef $(DAC) $(MODEL) ctrl-netlist
	@status=0; \
	if [ -z "$(CONFIGS)" ]; then \
		echo "signoff: no configuration in signoff/ besides the limits files" >&2; status=1; \
	fi; \
	mkdir -p $(SIGNOFF_LOGS); \
	rm -f $(SIGNOFF_LOGS)/main.log $(SIGNOFF_LOGS)/main.status; \
	( signoff run $(MAIN_CONFIG) >$(SIGNOFF_LOGS)/main.log 2>&1; echo $$? >$(SIGNOFF_LOGS)/main.status ) & \
	for config in $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config; result=$$?; \
		if [ $$result -ne 0 ]; then \
			echo "signoff: $$config exited with status $$result" >&2; status=1; \
		fi; \
	done; \
	wait; \
	echo "== signoff run $(MAIN_CONFIG)"; \
	cat $(SIGNOFF_LOGS)/main.log; \
	result=$$(cat $(SIGNOFF_LOGS)/main.status 2>/dev/null); \
	if [ "$$result" != 0 ]; then \
		echo "signoff: $(MAIN_CONFIG) exited with status $${result:-unknown}" >&2; status=1; \
	fi; \
	echo "== signoff/pending"; \
	if [ -f signoff/pending ]; then cat signoff/pending; \
	else echo "signoff: signoff/pending is missing" >&2; status=1; fi; \
	exit $$status

clean:
	rm -rf build
