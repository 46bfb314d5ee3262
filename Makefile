# Build, carrier run and sign-off of the puna-slice SCPA macro

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt slow fast

export TMPDIR := /tmp

.PHONY: all build decoder layout plots test check carrier trim model ampm crossings clean

all: build carrier

# DECODER NETLIST AND ARRAY LAYOUT
build: decoder layout

decoder: build/spice/scpa_decoder.spice

build/synth/scpa_decoder.v: rtl/scpa_decoder.sv synth/scpa_decoder.tcl
	@mkdir -p build/synth
	yosys -q -c synth/scpa_decoder.tcl -l build/synth/yosys.log

build/spice/scpa_decoder.spice: build/synth/scpa_decoder.v synth/verilog_to_spice.py
	@mkdir -p build/spice
	$(PYTHON) synth/verilog_to_spice.py $< $@

layout: build/layout/slice_array.gds

build/layout/slice_array.gds: layout/slice_array.tcl spice/slice.spice
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/slice_array.tcl > magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# LAYOUT PICTURE AND DATASHEET CURVES, COMMITTED
# The settle bench writes the wells' waveforms beside its run.log, and doc/plots.py reads the run at tt and 1.8 V.
plots: build/layout/slice_array.gds layout/plot.py doc/plots.py
	$(PYTHON_EXE) layout/plot.py
	signoff sim signoff/scpa.toml settle --corner tt --samples 0 > build/settle_tt.log
	$(PYTHON) doc/plots.py

# CARRIER AT THE TYPICAL CORNER
carrier: build
	signoff sim signoff/scpa.toml carrier --corner tt | tee build/carrier_tt.log
	@grep -E '^(pout_dbm|se_pct|supply_mw) ' build/signoff/scpa.sim.carrier/spec/carrier/tt/run.log

# UNIT TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

check: build test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

# TRIM AT EVERY CORNER, RECORDED
trim: build
	@mkdir -p runs/trim
	set -o pipefail; for corner in $(CORNERS); do \
	  signoff sim signoff/scpa.toml trim --corner $$corner --samples 0 | tee runs/trim/$$corner.log || exit 1; \
	  cp build/signoff/scpa.sim.trim/spec/trim/$$corner/trim_sweep.csv runs/trim/$$corner.csv || exit 1; \
	done

# MODEL AGAINST CODE AND AM-PM AT EVERY CORNER, RECORDED
model: build
	@mkdir -p runs/model
	set -o pipefail; for corner in $(CORNERS); do \
	  signoff sim signoff/scpa.toml model --corner $$corner || exit 1; \
	  run=build/signoff/scpa.sim.model/spec/model/$$corner; \
	  cp $$run/codes.csv runs/model/$$corner.csv && cp $$run/command.log runs/model/$$corner.log || exit 1; \
	done

# One column of phases for each of the five mismatch samples. A missed row is recorded too, and
# the target still ends with signoff's status.
ampm: build
	@mkdir -p runs/ampm
	@status=0; for corner in $(CORNERS); do \
	  signoff sim signoff/scpa.toml ampm --corner $$corner || status=1; \
	  run=build/signoff/scpa.sim.ampm/spec/ampm/$${corner}_sample_; \
	  paste -d, $${run}{1,2,3,4,5}/ampm.csv | cut -d, -f1,2,4,6,8,10 \
	    | sed '1s/.*/code,phase_s1,phase_s2,phase_s3,phase_s4,phase_s5/' > runs/ampm/$$corner.csv || exit 1; \
	  for sample in 1 2 3 4 5; do echo "# sample $$sample"; cat $$run$$sample/command.log; done > runs/ampm/$$corner.log || exit 1; \
	done; exit $$status

# CROSSINGS OF THE RANGES, RECORDED
# Kept out of CI. A failed row is recorded too, and the target still ends with signoff's status.
crossings: build
	@mkdir -p runs/crossings
	signoff extract signoff/slice_array.toml slice_array > /dev/null
	@status=0; signoff run crossings/scpa_crossings.toml > runs/crossings/signoff.log 2>&1 || status=$$?; \
	tail -n 1 runs/crossings/signoff.log; \
	cp build/signoff/scpa_crossings/spec/table.md build/signoff/scpa_crossings/spec/values.csv runs/crossings/ || exit 1; \
	exit $$status

clean:
	rm -rf build
