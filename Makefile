# GLOV build and sign-off targets
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := ss_low,ff_low,sf_low,fs_low,ss_res_low,ff_res_high
# the supply ends of tt and of ss with high resistors, run with the crossings' end benches
SUPPLY_ENDS := tt_low,tt_high,ss_high
CORNER ?= tt
SEED ?= 2
RUNS ?= build/signoff/glov

.PHONY: all network unit signoff test trim sim ladder-codes psrr-codes crossings crossings-sweeps crossings-ends level pending plots characteristics model-params clean

all: network gds

include layout.mk

# Generated netlists
network: ip/sum_net.spice ip/trim_ladder_a2.spice ip/trim_ladder_a3.spice ip/ladders.toml ip/fringe.spice

ip/sum_net.spice ip/trim_ladder_a2.spice ip/trim_ladder_a3.spice ip/ladders.toml ip/fringe.spice: scripts/gen_network.py
	$(PYTHON) scripts/gen_network.py

# Trim fit tests
unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Whole sign-off on every configuration; a failed one does not stop the others
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: unit signoff

# Trim the typical corner and print VREF over temperature
trim: all
	signoff sim signoff/glov.toml trim --corner $(CORNER) --samples 0 --out build/trim
	@cat build/trim/spec/trim/$(CORNER)/trimmed.csv

# One bench at one corner while designing
sim: all
	signoff sim signoff/glov.toml $(BENCH) --corner $(CORNER) --out build/sim

# Every code of both ladders at one corner, recorded
ladder-codes: all
	signoff sim signoff/glov.toml codes --corner $(CORNER) --samples 0 --out build/codes
	cp build/codes/spec/codes/$(CORNER)/codes.txt doc/records/ladder_codes_$(CORNER).txt

# Supply rejection at every pair of codes at one corner, recorded
psrr-codes: all
	signoff sim benches/crossings.toml psrr_codes --corner $(CORNER) --samples 0 --out build/psrr_codes
	{ echo "# written by make psrr-codes: signoff sim benches/crossings.toml psrr_codes --corner $(CORNER), schematic cells, drawn cells extracted"; \
	  cat build/psrr_codes/spec/psrr_codes/$(CORNER)/command.log; \
	  cat build/psrr_codes/spec/psrr_codes/$(CORNER)/psrr_codes.txt; } > doc/records/psrr_codes_$(CORNER).txt

# Every bench at the crossings of the corners' skews, recorded with signoff's own tables.
# The sweeps over temperature run once at the crossings; the rest at both ends, at the
# crossings and at the supply ends.
crossings: crossings-sweeps crossings-ends
	{ echo "# written by make crossings: signoff sim on benches/crossings.toml (sweeps at the six crossings, end benches there and at the supply ends of tt and ss), drawn cells extracted and the rest schematic, nominal circuit"; \
	  for part in sweeps ends; do echo; cat build/crossings/$$part/spec/table.md; echo; \
	    cat build/crossings/$$part/spec/values.csv; done; } > doc/records/crossings.txt

crossings-sweeps: all
	-signoff sim benches/crossings.toml trim codes branch draw --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings/sweeps

crossings-ends: all
	-signoff sim benches/crossings.toml main startup line psrr loop_core loop_sum loop_sum_inner iq \
	  --corner $(CROSSINGS),$(SUPPLY_ENDS) --at temp=-40,125 --samples 0 --out build/crossings/ends

# The trim bench on 20 samples of a second seed, recorded
level: all
	-signoff sim signoff/glov.toml trim --seed $(SEED) --out build/level
	{ echo "# written by make level: signoff sim signoff/glov.toml trim --seed $(SEED), 20 samples at tt and at the skewed corners, drawn cells extracted and the rest schematic"; \
	  echo; cat build/level/spec/table.md; echo; cat build/level/spec/values.csv; } > doc/records/level_seed$(SEED).txt

# Datasheet plots and characteristics table from the records of a signoff run.
# Several design runs may be given instead, in RUNS: each plot is taken from the first that holds its records.
plots:
	$(PYTHON) scripts/plots.py $(RUNS)

characteristics:
	$(PYTHON) scripts/characteristics.py $(firstword $(RUNS))

# The model's parameter package at tt, as the model bench of a run wrote it
model-params:
	cp $(firstword $(RUNS))/spec/model/tt/glov_params.sv model/glov_params_tt.sv

clean:
	rm -rf build
