# -----------------------------------------------------------------------------
# Makefile    Virtual environment, library build and checks
# -----------------------------------------------------------------------------

PYTHON ?= python3
VENV   ?= .venv
PY      = $(VENV)/bin/python
# the working tree's package comes first, also in signoff's fault copies
RUN     = PYTHONPATH=$(CURDIR) $(PY) -m adcurra

.PHONY: lib ci-lib ci-verify fault-lib fault-verify report bench test check

$(VENV)/.done: pyproject.toml constraints.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -c constraints.txt -e '.[test,dask]'
	touch $@

lib: $(VENV)/.done
	$(RUN) lib
	$(RUN) verify
	signoff run signoff/adcurra.toml
	$(RUN) report

report: $(VENV)/.done
	$(RUN) report

bench: $(VENV)/.done
	$(RUN) bench

ci-lib: $(VENV)/.done
	$(RUN) lib --config config/ci.toml

ci-verify: $(VENV)/.done
	$(RUN) verify --config config/ci.toml

fault-lib: $(VENV)/.done
	$(RUN) lib --config config/faults.toml

fault-verify: $(VENV)/.done
	$(RUN) verify --config config/faults.toml

test: $(VENV)/.done
	PYTHONPATH=$(CURDIR) $(PY) -m pytest -q

# The tests run serially while the CI sample is built and verified beside them
# in its own process; the sample's log is printed once both have ended.
check: $(VENV)/.done
	@mkdir -p build; status=0; \
	{ $(RUN) lib --config config/ci.toml && \
	  $(RUN) lib --config config/faults.toml && \
	  $(RUN) verify --config config/ci.toml; } > build/check-sample.log 2>&1 & sample=$$!; \
	PYTHONPATH=$(CURDIR) $(PY) -m pytest -q || status=1; \
	wait $$sample || status=1; \
	cat build/check-sample.log; \
	signoff run signoff/adcurra_ci.toml || status=1; \
	$(RUN) report --config config/ci.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status
