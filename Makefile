# Imsub build

PYTHON ?= python3
VENV = .venv
VENV_PYTHON = $(VENV)/bin/python
STAGE = $(PYTHON) tools/stage.py
PENDING = signoff/pending

.PHONY: all gds test signoff pending check clean

all: gds

# create the venv
$(VENV)/done:
	$(PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV_PYTHON) -m pip install --quiet gdstk networkx pytest
	touch $@

# draw every slice
gds: $(VENV)/done
	$(STAGE) gds -- $(VENV_PYTHON) -m gen.build --out build

# run the unit tests
test: $(VENV)/done
	$(STAGE) test -- $(VENV_PYTHON) -m pytest -q

# judge the built library
signoff:
	$(STAGE) signoff -- signoff run signoff/imsub.toml -j $$(nproc)

# list open items
pending:
	@if [ -f $(PENDING) ]; then \
		rows=$$(grep -c -v -e '^[[:space:]]*$$' -e '^#' $(PENDING) || true); \
		echo "pending items in $(PENDING): $$rows"; \
		cat $(PENDING); \
	else \
		echo "pending items in $(PENDING): 0 (no file)"; \
	fi

# Run signoff and pending in one shell, so the open items print even when signoff fails.
check:
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory gds
	status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
		$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
