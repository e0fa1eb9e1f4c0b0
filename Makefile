PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG := signoff/fantail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := fantail_core fantail_tail fantail_bank fantail_buf fantail_keep fantail_ctrl
CROSSINGS := bench/crossings.toml
SIM := signoff sim $(CONFIG)
export PDK := ihp-sg13g2

.PHONY: all main tables startup mc asymmetric crossings margin-routes check test signoff layout model datasheet logic flow clean

all: main

# the whole circuit at typical, both ranges and both coils
main: layout
	$(SIM) tran --corner tt
	$(SIM) margin --corner tt --samples 0

tables:
	$(PYTHON) -m fantail.tables --out build/tables
	$(PYTHON) -m fantail.stack

startup: layout
	for corner in tt ss_cold ss_hot ff_cold; do $(SIM) tran --corner $$corner || exit 1; done

mc: layout
	for corner in ss_cold ss_hot; do $(SIM) margin --corner $$corner || exit 1; done

# the seed coil's unequal shunt capacitances at typical, both ranges
asymmetric: layout
	$(SIM) tran --corner tt --at shunt_a=0.163e-12 --at shunt_b=0.10e-12

# each block's shortest bench at the crossings of the ranges, outside CI; the figures go to
# build/crossings/CORNER.log and are recorded in doc/crossings.rst
crossings: layout
	mkdir -p build/crossings
	for corner in ss_cold ff_hot_low ss_hot_bcs ff_cold_wcs; do \
	  { signoff sim $(CROSSINGS) margin push --corner $$corner --samples 0 --at coil_nh=38,31 --at range_sel=0,1 --out build/crossings/$$corner.tank && \
	    signoff sim $(CROSSINGS) ratio --corner $$corner --at coil_nh=38,31 --out build/crossings/$$corner.ratio && \
	    signoff sim $(CROSSINGS) duty loop --corner $$corner --samples 0 --at range_sel=0,1 --out build/crossings/$$corner.buffer && \
	    signoff sim $(CROSSINGS) core tail bank --corner $$corner --out build/crossings/$$corner.blocks; \
	  } 2>&1 | tee build/crossings/$$corner.log; \
	done

# the margin at its worst case with the route table's largest resistances in series with
# the coil and the supplies, and with 1 mohm stand-ins on the same samples, outside CI;
# recorded in the datasheet's layout section
margin-routes: layout
	$(SIM) margin --corner ss_hot --at coil_nh=31 --at range_sel=0 \
	  $$($(PYTHON) -m fantail.routes_bench --series) --out build/margin_routes
	$(SIM) margin --corner ss_hot --at coil_nh=31 --at range_sel=0 \
	  --at r_tank=0.001 --at r_vdd=0.001 --at r_vss=0.001 --out build/margin_routes_none

check: layout test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the drawn cells and the top, their Magic netlists, and those netlists with parallel
# fingers merged, which the benches simulate; the control's layout is the stock flow's
# GDS, and the top's abstract is written from its GDS
layout:
	mkdir -p build/gds build/magic build/merged build/lef
	sh flow/run.sh build/flow
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/$$cell.py || exit 1; done
	$(KLAYOUT_PYTHON) layout/fantail.py
	$(KLAYOUT_PYTHON) layout/abstract.py build/gds/fantail.gds build/lef/fantail.lef --schematic spice/fantail.sp \
	  --direction IREF=INOUT,EN=INPUT,RANGE=INPUT,KEY=INPUT,LP=INOUT,LN=INOUT,OUTP=OUTPUT,OUTN=OUTPUT
	for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml --to build/magic --out build/signoff/extract.$$cell || exit 1; \
	  $(PYTHON) -m fantail.merge build/magic/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done
	signoff extract signoff/fantail_top.toml -D merged= --to build/magic --out build/signoff/extract.fantail
	$(PYTHON) -m fantail.merge build/magic/fantail.spice build/merged/fantail.spice

# the model bench at typical for both ranges and coils, then the model's longer records
# (describing function, phase noise from 10 kHz to 10 MHz) for each case
model: layout
	$(SIM) model --corner tt --out build/model
	for run in build/model/spec/model/*/; do $(PYTHON) -m fantail.modelbench --report $$run || exit 1; done

# the datasheet's results table and plots from a signoff run of the whole circuit, which is
# named in them, for example make datasheet RUN="clean-clone CI run of 0312ab1"
RUN_DIR ?= build/signoff/fantail
ROUTES ?= $(RUN_DIR)/../../gds/fantail_routes.csv
datasheet:
	$(PYTHON) -m fantail.datasheet --run-dir $(RUN_DIR) --run "$(RUN)" --config $(CONFIG) --routes $(ROUTES)

logic:
	sh tb/run.sh build/logic

# the control through the stock OpenROAD flow; rewrites spice/fantail_ctrl.sp from its final netlist
flow:
	sh flow/run.sh --update build/flow

clean:
	rm -rf build
