# AMITA photodiode front end

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test signoff lock clean

# the whole circuit at typical, from the bench current
sim:
	$(SIGNOFF) sim signoff/amita.toml pulse --corner tt

# every configuration, whole
test: signoff

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
