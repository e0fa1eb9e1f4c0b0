PYTHON ?= python3
CONFIG := signoff/fantail.toml
SIM := signoff sim $(CONFIG)
export PDK := ihp-sg13g2

.PHONY: all main tables startup mc asymmetric check test signoff layout model datasheet clean

all: main

# the whole circuit at typical, both ranges and both coils
main:
	$(SIM) tran --corner tt
	$(SIM) margin --corner tt --samples 0

tables:
	$(PYTHON) -m fantail.tables --out build/tables
	$(PYTHON) -m fantail.stack

startup:
	for corner in tt ss_cold ss_hot ff_cold; do $(SIM) tran --corner $$corner || exit 1; done

mc:
	for corner in ss_cold ss_hot; do $(SIM) margin --corner $$corner || exit 1; done

# the seed coil's unequal shunt capacitances, kept outside CI
asymmetric:
	$(SIM) tran --corner tt --at shunt_a=0.163e-12 --at shunt_b=0.10e-12

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

layout model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
