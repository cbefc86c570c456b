# AMITA photodiode front end

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test signoff lock clean

# the whole circuit at typical, from the bench current
sim:
	$(SIGNOFF) sim signoff/amita.toml pulse --corner tt

# every configuration, whole, then the unit tests
test: signoff
	@if [ -d tests/unit ]; then python3 -m pytest -q tests/unit; fi

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
