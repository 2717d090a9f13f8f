PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/tsukra.toml
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim test signoff lock clean layout extract layout-image crossings

sim: extract
	signoff sim $(CONFIG) channel --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: extract
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build

# the drawn preamplifier core: GDS from the Magic script
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/csa_core.tcl </dev/null

# its merged C-only extraction, the netlist that the channel's benches simulate
extract: layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl </dev/null

layout-image: layout
	$(PYTHON_EXE) layout/plot.py build/layout/csa_core.gds doc/csa_core_layout.png

# runs outside CI: each block's shortest bench at the crossings that the specification's
# ranges allow; every command runs, and the target fails if any row missed
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES := stability pulse hold trim channel startup noise
JOBS ?= 3

crossings: extract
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

$(SWEEP_TARGETS): extract
	status=0; start=$$(date +%s); \
	command="signoff sim $(SWEEPS) $(subst -,_,$@) --corner tt,slow_cold,fast_hot --samples 0 -j $(JOBS) --out build/sweeps/$@"; \
	$$command || status=1; \
	$(PYTHON) -m tsukra.collect $@ build/sweeps/$@ --command "$$command" --seconds $$(( $$(date +%s) - start )) || status=1; \
	exit $$status

# the datasheet's electrical characteristics from whole sign-off runs of the channel and the core,
# which COMMIT must name because the runs do not record it
RUN ?= build/signoff/tsukra
CORE_RUN ?= build/signoff/csa_core

.PHONY: datasheet-table sh-pulse

datasheet-table:
	@test -n "$(COMMIT)" || { echo "COMMIT must name the commit of the runs in $(RUN) and $(CORE_RUN)"; exit 1; }
	$(PYTHON) -m tsukra.datasheet --commit $(COMMIT) --out doc/characteristics.rst \
		signoff/tsukra.toml=$(RUN) signoff/csa_core.toml=$(CORE_RUN)

# SH for 16 fC at each corner's trim code, drawn into doc/sh_pulse.png outside CI
SH_PULSE_CODES := tt:8 slow_cold:14 fast_hot:1

sh-pulse: extract
	for point in $(SH_PULSE_CODES); do \
		corner=$${point%%:*}; code=$${point##*:}; \
		signoff sim benches/plots.toml sh_pulse --corner $$corner --at code=$$code --samples 0 -j 1 \
			--out build/signoff/sh_pulse.$$corner || exit 1; \
	done
	$(PYTHON) -m tsukra.sh_pulse_plot --commit "$$(git describe --always --dirty)" doc/sh_pulse.png \
		$(foreach point,$(SH_PULSE_CODES),build/signoff/sh_pulse.$(firstword $(subst :, ,$(point))))
