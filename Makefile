# nectar-sentry

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nectar.toml

.PHONY: setup demo test pytest signoff pending review-runs clean

# install the Python packages the project imports
setup:
	$(PYTHON) -m pip install --quiet -r python/requirements.txt

# whole monitor at typical: thresholds printed, plot in build/demo
demo: setup
	$(PYTHON) scripts/demo.py

# what CI runs: pytest, the whole sign-off, then the list of what is open
test: setup pytest
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# design-review runs at the corners, recorded in doc/review-runs.md
review-runs:
	bash scripts/review_runs.sh > doc/review-runs.md

clean:
	rm -rf build
