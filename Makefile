PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff channel crossings

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

channel:
	signoff sim signoff/ortblend.toml trim --corner tt
	signoff sim signoff/ortblend.toml func --corner tt
