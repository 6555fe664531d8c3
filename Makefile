PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: all tables loop loop-free-null loop-behavioural logic model model-params test signoff pending clean

all: test

tables:
	$(PYTHON) -m aalu.tables --corner $(CORNER) --out tables

loop:
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(CURDIR)/build/loop/$(CORNER) $(PYTHON) -m aalu.bench loop

loop-free-null:
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(CURDIR)/build/loop_free_null/$(CORNER) $(PYTHON) -m aalu.bench loop --free-null

loop-behavioural:
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(CURDIR)/build/loop_behavioural/$(CORNER) $(PYTHON) -m aalu.bench behavioural

model:
	$(PYTHON) -m aalu.model --corner $(CORNER)

model-params:
	$(PYTHON) -m aalu.model --corner $(CORNER) --write tests/cases/model_$(CORNER).json

logic:
	$(PYTHON) -m benches.logic.run

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/aalu_relock.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
