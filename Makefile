# Build, carrier run and sign-off of the puna-slice SCPA macro

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt slow fast

export TMPDIR := /tmp
comma := ,

.PHONY: all build decoder layout plots tables test check carrier trim model ampm crossings extract sizing sizing-lines sizing-skew clean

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

# DATASHEET TABLES OF ROWS, COMMITTED
# From the last sign-off runs of both configurations (make check).
tables:
	$(PYTHON) doc/spec_table.py signoff/scpa.toml build/signoff/scpa/spec/values.csv doc/spec_table.rst
	$(PYTHON) doc/spec_table.py signoff/slice_array.toml build/signoff/slice_array/spec/values.csv doc/spec_table_array.rst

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

# ONE-SLICE SIZING ON THE EXTRACTION, RECORDED
# Kept out of CI. The slice bench replays the LO line that `make sizing-lines` records from the
# whole macro at each corner, so record the lines again after a change to the NAND's LO input.
SIZING := benches/slice/sizing.toml
SIZING_CORNERS := tt slow slow_warm fast
SIZING_SAMPLES ?= 31
SIZING_RUN := build/signoff/slice_sizing.sim.slice/spec/slice

extract: build/layout/slice_array.gds
	signoff extract signoff/slice_array.toml slice_array > /dev/null

sizing-lines: build extract
	@mkdir -p runs/sizing build/sizing
	set -o pipefail; for corner in $(SIZING_CORNERS); do \
	  signoff sim $(SIZING) carrier --corner $$corner | tee runs/sizing/carrier_$$corner.log || exit 1; \
	  awk '{ printf "%.6e %.5f\n", $$1, $$2 }' build/signoff/slice_sizing.sim.carrier/spec/carrier/$$corner/lo_line.txt \
	    > build/sizing/lo_$$corner.txt || exit 1; \
	done

sizing: build extract
	@mkdir -p runs/sizing
	@set -o pipefail; status=0; signoff sim $(SIZING) slice -j 2 --corner $(subst $(eval) ,$(comma),$(SIZING_CORNERS)) --samples 0 \
	  > runs/sizing/nominal.log || status=1; grep '^slice' runs/sizing/nominal.log; \
	signoff sim $(SIZING) slice -j 2 --corner slow --samples $(SIZING_SAMPLES) > runs/sizing/slow_samples.log || status=1; \
	$(PYTHON) benches/slice/weakest.py $(SIZING_RUN)/slow/command.log $(SIZING_RUN)/slow_sample_*/command.log \
	  | tee runs/sizing/slow_weakest.log || exit 1; exit $$status

# The range of line duty over which the plate holds, at the 1.4 V conditions
SKEW_CORNERS := slow slow_warm

sizing-skew: build extract
	@mkdir -p runs/sizing
	@set -o pipefail; signoff sim $(SIZING) skew -j 2 --corner $(subst $(eval) ,$(comma),$(SKEW_CORNERS)) --samples 0 \
	  > runs/sizing/skew.log; status=$$?; grep '^skew' runs/sizing/skew.log; \
	for corner in $(SKEW_CORNERS); do \
	  cp build/signoff/slice_sizing.sim.skew/spec/skew/$$corner/skew.csv runs/sizing/skew_$$corner.csv || status=1; \
	done; exit $$status

clean:
	rm -rf build
