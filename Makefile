# Isspra build and sign-off

CONFIG := signoff/isspra.toml
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: sim test unit signoff pending clean

# Divide bench at typical, 2.0 GHz and 200 mVpp
sim:
	signoff sim $(CONFIG) divide --corner tt --at fin=2e9 --at vin=0.2 --out build/sim -j 1

# Unit tests, the whole sign-off run, then the pending list
test:
	$(PYTHON) -m pytest -v tests
	@status=0; signoff run $(CONFIG) -j $(JOBS) || status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
