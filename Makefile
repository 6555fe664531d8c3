PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: all tables loop loop-tracking loop-behavioural logic model model-params test signoff pending clean

all: test

tables:
	$(PYTHON) -m aalu.tables --corner $(CORNER) --out tables

loop:
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(CURDIR)/build/loop/$(CORNER) $(PYTHON) -m aalu.bench loop

loop-tracking:
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(CURDIR)/build/loop_tracking/$(CORNER) $(PYTHON) -m aalu.bench loop --tracking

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
