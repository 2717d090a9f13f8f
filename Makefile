PYTHON ?= python3
CONFIG := signoff/tsukra.toml

.PHONY: sim test signoff lock clean layout extract layout-image

sim:
	signoff sim $(CONFIG) channel --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/csa_core.tcl </dev/null

extract: layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl </dev/null
