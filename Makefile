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
