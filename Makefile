# GLOV build and sign-off targets
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all network unit signoff test trim sim ladder-codes pending clean

all: network

# Generated netlists
network: ip/sum_net.spice ip/trim_ladder.spice ip/ladders.toml

ip/sum_net.spice ip/trim_ladder.spice ip/ladders.toml: scripts/gen_network.py
	$(PYTHON) scripts/gen_network.py

# Trim fit tests
unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Whole sign-off on every configuration
signoff: network
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: unit signoff pending

# Trim the typical corner and print VREF over temperature
trim: network
	signoff sim signoff/glov.toml trim --corner $(CORNER) --samples 0 --out build/trim
	@cat build/trim/spec/trim/$(CORNER)/trimmed.csv

# One bench at one corner while designing
sim: network
	signoff sim signoff/glov.toml $(BENCH) --corner $(CORNER) --out build/sim

# Every code of both ladders at one corner, recorded
ladder-codes: network
	signoff sim signoff/glov.toml codes --corner $(CORNER) --samples 0 --out build/codes
	cp build/codes/spec/codes/$(CORNER)/codes.txt doc/records/ladder_codes_$(CORNER).txt

clean:
	rm -rf build
