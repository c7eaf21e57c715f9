SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:

VENV := .venv
PY := $(VENV)/bin/python
BUILD := build

# Python for the environment
# The pyenv shim behind python3 can fail under another HOME, so every candidate
# is probed and the first that runs Python 3.11 or newer with venv is taken.
PYTHON_CANDIDATES := $(PYTHON) python3.11 python3 \
	$(if $(PYENV_ROOT),$(wildcard $(PYENV_ROOT)/versions/3.1[1-9]*/bin/python3)) \
	/usr/bin/python3
PYTHON_PROBE := import sys, venv, ensurepip; sys.exit(sys.version_info < (3, 11))

define find_python
found=""; \
for candidate in $(PYTHON_CANDIDATES); do \
	if "$$candidate" -c '$(PYTHON_PROBE)' >/dev/null 2>&1; then found=$$candidate; break; fi; \
done; \
if [ -z "$$found" ]; then \
	echo "error: no Python 3.11 or newer with venv and ensurepip among: $(strip $(PYTHON_CANDIDATES))" >&2; \
	echo "error: install python3-venv (Debian) or set PYTHON=/path/to/python3" >&2; \
	exit 1; \
fi
endef

LAYOUT_SOURCES := prism/cells.py $(shell find prism/layout prism/tech cells \( -name '*.py' -o -name '*.tcl' \) -not -path '*/__pycache__/*' 2>/dev/null)

.PHONY: all venv python gds lef update-lef char update-lib chain conditions timing signoff levels compare sizing contention \
	completion completion-mc register test clean

all: signoff

# Environment
python:
	@$(find_python); echo "$$found"

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	@$(find_python); \
	echo "creating $(VENV) with $$found ($$("$$found" -c 'import sys; print(sys.version.split()[0])'))"; \
	rm -rf $(VENV); \
	"$$found" -m venv $(VENV); \
	$(PY) -m pip install --disable-pip-version-check --no-input -q -r requirements.txt
	@touch $@

# Layouts and LEF
gds: $(BUILD)/gds/.built

$(BUILD)/gds/.built: $(VENV)/.installed $(LAYOUT_SOURCES)
	rm -rf $(BUILD)/gds
	$(PY) -m prism.layout.build --out $(BUILD)/gds
	@touch $@

lef: $(BUILD)/lef/.built

$(BUILD)/lef/.built: $(BUILD)/gds/.built
	rm -rf $(BUILD)/lef
	$(PY) -m prism.layout.lef --gds $(BUILD)/gds --out $(BUILD)/lef
	@touch $@

# Committed abstracts, after a layout change; signoff's rebuilt check compares them
update-lef: $(BUILD)/lef/.built
	for lef in $(BUILD)/lef/*.lef; do cell=$$(basename $$lef .lef); cp $$lef cells/$$cell/; done

# Liberty of the built gates at every corner, from the netlists that signoff extract writes to
# build/extracted; signoff's rebuilt check compares the committed files with these. chain.py and
# timing.py only read the Liberty, so an edit to them does not characterise again.
CHAR_SOURCES := $(filter-out prism/char/chain.py prism/char/timing.py,$(wildcard prism/char/*.py)) $(wildcard cells/*/*.v) prism/cells.py prism/spice.py signoff/prism.toml signoff/prism.limits.toml

char: $(BUILD)/char/.built

$(BUILD)/char/.built: $(BUILD)/gds/.built $(CHAR_SOURCES)
	rm -rf $(BUILD)/char
	signoff extract signoff/prism.toml --out $(BUILD)/char/extract
	$(PY) -m prism.char.build --out $(BUILD)/char
	$(PY) -m prism.char.verilog --lib $(BUILD)/char/lib/prism_rails__tt_025C_1v80.lib --out $(BUILD)/char/verilog
	@touch $@

# Committed Liberty and Verilog, after a change of the cells or the characteriser
update-lib: $(BUILD)/char/.built
	mkdir -p lib
	cp $(BUILD)/char/lib/*.lib lib/
	for model in $(BUILD)/char/verilog/*.v; do cell=$$(basename $$model .v); cp $$model cells/$$cell/; done

# Three gates in a row timed by OpenSTA from the Liberty against ngspice at tt and ss, which stands in
# for signoff's arcs check on skewed rails; CI writes its report under build/
CHAIN_REPORT ?= doc/results/chain.rst

chain: $(BUILD)/char/.built
	$(PY) -m prism.char.chain --lib lib/prism_rails__tt_025C_1v80.lib --lib lib/prism_rails__ss_100C_1v60.lib \
		--netlists $(BUILD)/extracted --out $(BUILD)/chain --report $(CHAIN_REPORT)

# Each side state that a timing group's when allows, simulated again on the extracted netlists with the
# characteriser's stimulus at the fastest and slowest table point, against the committed Liberty at tt and
# ss; CI writes its report under build/
CONDITIONS_REPORT ?= doc/results/conditions.rst

conditions: $(BUILD)/char/.built
	$(PY) -m prism.char.conditions --lib lib/prism_rails__tt_025C_1v80.lib --lib lib/prism_rails__ss_100C_1v60.lib \
		--netlists $(BUILD)/extracted --out $(BUILD)/conditions --report $(CONDITIONS_REPORT)

# Delay and slew of the built gates and their kit cells from the tt Liberty files
timing: $(VENV)/.installed
	$(PY) -m prism.char.timing

# Sign-off
# The exit code is written from inside the group, so tee cannot hide it.
signoff: $(BUILD)/lef/.built $(BUILD)/char/.built
	@mkdir -p $(BUILD); rm -f $(BUILD)/signoff.out $(BUILD)/signoff.rc
	{ status=0; signoff run signoff/prism.toml 2>&1 || status=$$?; echo $$status > $(BUILD)/signoff.rc; } \
		| tee $(BUILD)/signoff.out
	$(PY) -m prism.verdict $(BUILD)/signoff.out $(BUILD)/signoff.rc

# Static levels of the built gates on their extracted netlists
# Extraction logs go to a folder of their own, because signoff empties its output folder
# and build/signoff/prism holds the last sign-off report.
levels: $(BUILD)/gds/.built
	signoff extract signoff/prism.toml --out $(BUILD)/signoff/extract
	$(PY) benches/levels.py

# Built gates beside their kit cells on one bench; writes doc/results/compare.rst
compare: $(BUILD)/gds/.built
	$(PY) -m prism.studies.compare

# Pull-up and network sizes of the dual-rail gates on schematic netlists, beside the kit gates;
# writes doc/results/sizing.rst and sizing.csv
sizing: $(VENV)/.installed
	$(PY) -m prism.studies.sizing

# Contention of the sizing rule, and every transition of the built gates in a fanout-of-four chain
# at the skewed corner with mismatch. Extraction logs go to the bench's own folder, as for levels.
contention: $(BUILD)/gds/.built
	signoff extract signoff/prism.toml --out $(BUILD)/contention/extract
	$(PY) -m prism.checks.contention

# Every transition of the built dual-rail cells at tt, ss and the skewed corner, their contention levels,
# a heavily loaded driver into a light load, and mismatch on each cell's deepest stacks at 1.6 V and at
# the floor; writes doc/results/completion.rst (CI writes it under build/). JOBS sets the number of ngspice
# processes at once (default: the cores this process may use).
COMPLETION_JOBS := $(if $(JOBS),--jobs $(JOBS))
COMPLETION_REPORT ?= doc/results/completion.rst

completion: $(BUILD)/gds/.built
	signoff extract signoff/prism.toml --out $(BUILD)/completion/extract
	$(PY) -m prism.checks.completion --out $(BUILD)/completion --report $(COMPLETION_REPORT) $(COMPLETION_JOBS)

# The full mismatch sweep, every transition of every built cell over 30 samples at the skewed corner,
# at 1.6 V and at the floor; writes doc/results/completion_mc.rst
COMPLETION_MC_REPORT ?= doc/results/completion_mc.rst

completion-mc: $(BUILD)/gds/.built
	signoff extract signoff/prism.toml --out $(BUILD)/completion-mc/extract
	$(PY) -m prism.checks.completion --sweep --out $(BUILD)/completion-mc --report $(COMPLETION_MC_REPORT) \
		$(COMPLETION_JOBS)

# Input pair, tap and offset of the sense-amplifier registers: the pair's current against an nfet pair,
# the tap at every input level and supply, and the offset over mismatch on the extracted cells; writes
# doc/results/register.rst
REGISTER_JOBS := $(if $(JOBS),--jobs $(JOBS))

register: $(BUILD)/gds/.built
	signoff extract signoff/prism.toml --out $(BUILD)/register/extract
	$(PY) -m prism.studies.register --netlists $(BUILD)/extracted $(REGISTER_JOBS)

# Unit tests
test: $(VENV)/.installed
	@status=0; $(PY) -m pytest -q tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "error: pytest collected no tests" >&2; fi; \
	exit $$status

clean:
	rm -rf $(BUILD)
