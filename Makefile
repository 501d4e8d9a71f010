# olitrip build and test

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS = signoff/primitives.toml signoff/receiver.toml
RECEIVER_VALUES = build/signoff/receiver/spec/values.csv
CROSSING_JOBS = 2
BENCH_RUNS = build/signoff
EXTRACTED = build/parts_extracted/olitrip_receiver.spice

# Flattened layouts that the ring check must find clean
#
# Only the blocks named in checks/domain_blocks.txt get the domain rule, so a
# new block is named there as well, and a ringed stage set is added here alone.
RINGED = build/flat/olitrip_ringed_block.mag \
	build/flat/olitrip_inv_ringed_balanced.mag \
	build/flat/olitrip_inv_ringed_skew_high.mag \
	build/flat/olitrip_inv_ringed_strong.mag \
	build/flat/olitrip_schmitt_ringed_small.mag \
	build/flat/olitrip_schmitt_ringed_wide.mag \
	build/flat/olitrip_schmitt_ringed_narrow.mag

.PHONY: all cells receiver parts-extracted hold-study fit strap-study delay-hand study test unit ringcheck ringcheck-blocks signoff worstpoint crossings bench-time clean

all: cells receiver

# Build the primitive cells
#
# Magic exits 0 after an error in a script named on its command line, so the
# script is fed on stdin inside a catch.
cells:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	echo 'if {[catch {source cells/build.tcl} message]} {puts "build: $$message"; exit 1}' | $(MAGIC)

# Write the receiver's parts netlist from the generators and the strap pattern
receiver:
	tclsh receiver/parts.tcl build/receiver/parts.spice

# Draw and extract the receiver's parts and join them into
# build/parts_extracted/olitrip_receiver.spice, with routing stand-ins
parts-extracted:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	tclsh receiver/parts_extracted.tcl

# Run the trip bench with half and twice its hold, on the schematic and on
# the extracted parts, and write doc/trip_hold.rst
hold-study: parts-extracted
	tclsh analysis/hold_study.tcl --extracted $(EXTRACTED)

# Fit M0 and M3 at tt, 25 C, 3.7 V into build/study/fit.txt, and write the
# hand-equation trips over the supply range to build/study/hand.txt
fit:
	tclsh analysis/hand.tcl fit
	tclsh analysis/hand.tcl

# Fit the devices, sweep the open loop and write the threshold plot and table
study:
	tclsh analysis/threshold_study.tcl

# Run the trip bench at every strap position of R0 and write doc/strap_study.rst
strap-study:
	tclsh analysis/strap_study.tcl

# Compare the falling delay at ff_rhigh, 85 C, 5.5 V with its hand estimate
delay-hand:
	tclsh analysis/delay_hand.tcl

# Run the test suite with the ring-check cases, check the ringed blocks, run
# every sign-off configuration whole, check the receiver's worst points, and
# run the threshold study and the delay estimate
test: all
	@status=0; \
	tclsh tests/run.tcl || status=1; \
	$(MAKE) --no-print-directory ringcheck-blocks || status=1; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory worstpoint || status=1; \
	$(MAKE) --no-print-directory study || status=1; \
	$(MAKE) --no-print-directory delay-hand || status=1; \
	exit $$status

unit:
	tclsh tests/run.tcl

# Check the flattened layouts that must be ringed
ringcheck-blocks:
	@test -n "$(strip $(RINGED))" || { echo "make: RINGED names no layout"; exit 1; }
	@status=0; \
	for layout in $(RINGED); do \
	    if [ ! -f $$layout ]; then \
	        echo "make: $$layout is missing, run make first"; \
	        status=1; \
	        continue; \
	    fi; \
	    tclsh checks/ringcheck.tcl $$layout || status=1; \
	done; \
	exit $$status

# Check the ringed layouts, then run every case of the check
ringcheck: ringcheck-blocks
	tclsh tests/run.tcl . ringcheck

signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# Check that each worst-corner mismatch row samples its row's worst point
#
# The check reads the values of the last receiver sign-off run, and it fails
# when that run left no values file.
worstpoint:
	tclsh checks/worstpoint.tcl $(RECEIVER_VALUES)

# Run the benches at the crossing corners, after make test
#
# The receiver's benches run even when a primitive run fails or misses, so
# that one pass gives every figure.
crossings:
	@status=0; \
	tclsh analysis/crossings.tcl -j $(CROSSING_JOBS) primitives mos resarray stack mimcap inverter schmitt || status=1; \
	tclsh analysis/crossings.tcl -j $(CROSSING_JOBS) receiver trip iq delay noise || status=1; \
	exit $$status

# Count the bench runs of the last sign-off, time a sample of each bench once
# more, on the receiver's extracted parts too, and project the bench time of
# sign-off and the receiver's CI on two cores, after make test and make
# parts-extracted
bench-time:
	tclsh analysis/bench_time.tcl --runs $(BENCH_RUNS) --extracted $(EXTRACTED) \
	    $(notdir $(basename $(CONFIGS)))

clean:
	rm -rf build
