# bowtreesizer

PYTHON ?= .venv/bin/python
DESIGN ?= designs/tsense256.toml

.PHONY: all netlists layouts test signoff clean

all: layouts

netlists:
	$(PYTHON) -m bowtreesizer.cli emit $(DESIGN)

layouts:
	$(PYTHON) -m bowtreesizer.cli build $(DESIGN)

test:
	$(PYTHON) -m pytest -q
	signoff run signoff/tsense256.toml

clean:
	rm -rf build
