PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/tsukra.toml
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_SCRIPT ?= layout/csa_core.tcl
EXTRACT_SCRIPT ?= layout/extract.tcl
LOG_TAIL := 40

.PHONY: sim test signoff lock clean layout extract layout-image crossings packages

sim: packages extract
	signoff sim $(CONFIG) channel --corner tt

test: packages
	$(PYTHON) -m pytest -q tests

# python packages from requirements.txt, installed only where one is missing
packages:
	@if $(PYTHON) -c 'import importlib.metadata as m, sys; [m.version(name) for name in sys.argv[1:]]' \
		$$(sed 's/[#<>=!~;[ ].*//' requirements.txt) 2>/dev/null; then \
		echo "python packages: already installed"; \
	else \
		echo "python packages: installing requirements.txt"; \
		PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore \
			$(PYTHON) -m pip install -q -r requirements.txt; \
	fi

signoff: packages extract
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build

# Magic's output goes to a log, and only its tail is shown on a failure. Magic leaves a
# script at its first Tcl error and still exits 0, so the run must also end with the script's
# own last line, "wrote FILE".
define magic_run
	@mkdir -p build/layout
	@rm -f $(2)
	@if magic -dnull -noconsole -rcfile $(MAGIC_RC) $(1) </dev/null >$(3) 2>&1 \
		&& grep -qx "wrote $(2)" $(3) && [ -s $(2) ]; then \
		echo "$(1): wrote $(2), log in $(3)"; \
	else \
		tail -n $(LOG_TAIL) $(3); \
		echo "$(1) failed, log in $(3)" >&2; \
		exit 1; \
	fi
endef

# the drawn preamplifier core: GDS from the Magic script
layout:
	$(call magic_run,$(LAYOUT_SCRIPT),build/layout/csa_core.gds,build/layout/layout.log)

# its merged C-only extraction, the netlist that the channel's benches simulate, sorted because
# Magic writes the same devices in another order from run to run
extract: layout
	$(call magic_run,$(EXTRACT_SCRIPT),build/layout/extract/csa_core.magic.spice,build/layout/extract.log)
	@$(PYTHON) -m tsukra.netlist_order build/layout/extract/csa_core.magic.spice build/layout/csa_core.spice

layout-image: layout
	$(PYTHON_EXE) layout/plot.py build/layout/csa_core.gds doc/csa_core_layout.png

# runs outside CI: each block's shortest bench at the crossings that the specification's
# ranges allow; every command runs, and the target fails if any row missed
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES := stability pulse hold trim channel startup noise wait
JOBS ?= 3

crossings: packages extract
	status=0; \
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner ss_nominal_passives --at temp=-20 --at vdd=1.62 --samples 0 -j $(JOBS) --out build/signoff/crossings.ss_nominal || status=1; \
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner ff_nominal_passives --at temp=80 --at vdd=1.62 --samples 0 -j $(JOBS) --out build/signoff/crossings.ff_nominal || status=1; \
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner ss_passives_low,ff_passives_high --samples 0 -j $(JOBS) --out build/signoff/crossings.passives || status=1; \
	exit $$status

# long sweeps outside CI: each target runs its bench of benches/sweeps.toml at every corner,
# then gathers the corners into doc/TARGET.csv and doc/TARGET.png; failed points stay in as
# rows, and the target fails if any point failed
SWEEPS := benches/sweeps.toml
SWEEP_TARGETS := linearity trim-curve enc-cdet rate leakage

.PHONY: $(SWEEP_TARGETS)

$(SWEEP_TARGETS): packages extract
	status=0; start=$$(date +%s); \
	command="signoff sim $(SWEEPS) $(subst -,_,$@) --corner tt,slow_cold,fast_hot --samples 0 -j $(JOBS) --out build/sweeps/$@"; \
	$$command || status=1; \
	$(PYTHON) -m tsukra.collect $@ build/sweeps/$@ --command "$$command" --seconds $$(( $$(date +%s) - start )) || status=1; \
	exit $$status

# a sweep's plot drawn again from its committed CSV file, with no simulation
SWEEP_PLOTS := $(addsuffix -plot,$(SWEEP_TARGETS))

.PHONY: $(SWEEP_PLOTS)

$(SWEEP_PLOTS): packages
	$(PYTHON) -m tsukra.collect $(@:-plot=) --redraw

# the datasheet's electrical characteristics from whole sign-off runs of the channel and the core,
# which COMMIT must name because the runs do not record it
RUN ?= build/signoff/tsukra
CORE_RUN ?= build/signoff/csa_core

.PHONY: datasheet-table sh-pulse noise-pedestal timing-diagram input-levels

datasheet-table: packages
	@test -n "$(COMMIT)" || { echo "COMMIT must name the commit of the runs in $(RUN) and $(CORE_RUN)"; exit 1; }
	$(PYTHON) -m tsukra.datasheet --commit $(COMMIT) --out doc/characteristics.rst \
		signoff/tsukra.toml=$(RUN) signoff/csa_core.toml=$(CORE_RUN)

# SH for 16 fC at each corner's trim code, drawn into doc/sh_pulse.png outside CI
SH_PULSE_CODES := tt:8 slow_cold:14 fast_hot:1

sh-pulse: packages extract
	for point in $(SH_PULSE_CODES); do \
		corner=$${point%%:*}; code=$${point##*:}; \
		signoff sim benches/plots.toml sh_pulse --corner $$corner --at code=$$code --samples 0 -j 1 \
			--out build/signoff/sh_pulse.$$corner || exit 1; \
	done
	$(PYTHON) -m tsukra.sh_pulse_plot --commit "$$(git describe --always --dirty)" doc/sh_pulse.png \
		$(foreach point,$(SH_PULSE_CODES),build/signoff/sh_pulse.$(firstword $(subst :, ,$(point))))

# seeded input noise at tt, printed as an estimate: ngspice devices are silent in a transient
PEDESTAL_RUN := build/signoff/noise_pedestal

noise-pedestal: packages extract
	signoff sim benches/plots.toml noise_pedestal --corner tt --samples 0 -j 1 --out $(PEDESTAL_RUN)
	@cat $(PEDESTAL_RUN)/spec/noise_pedestal/tt/command.log

# one 16 fC event at tt, drawn into doc/timing.png outside CI
timing-diagram: packages extract
	signoff sim benches/plots.toml timing --corner tt --samples 0 -j 1 --out build/signoff/timing
	$(PYTHON) -m tsukra.timing_plot --commit "$$(git describe --always --dirty)" doc/timing.png build/signoff/timing

# switching points of HOLD, RESET and TRIM3 and the dc level of IN at each corner and supply end,
# then a held 32 fC with every input at 0.3 and 0.7 of the supply
input-levels: packages extract
	signoff sim benches/plots.toml input_levels --corner tt,slow_cold,fast_hot --at vdd=1.62,1.98 --samples 0 \
		-j 2 --out build/signoff/input_levels
	signoff sim benches/plots.toml input_margin --corner tt,slow_cold,fast_hot --at vdd=1.62,1.98 --samples 0 \
		-j 2 --out build/signoff/input_margin
