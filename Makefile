PYTHON ?= python3
CONFIG := signoff/tsukra.toml

.PHONY: sim test signoff lock clean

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
