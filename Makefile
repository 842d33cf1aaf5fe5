# bowtreesizer

PYTHON := .venv/bin/python
DESIGN ?= designs/tsense256.toml
INSTALLED := .venv/installed

.PHONY: all netlists layouts test signoff clean

all: layouts

# Create the environment
# The stamp is older than pyproject.toml after a change of pins, which
# reinstalls the package with the new versions.
$(INSTALLED): pyproject.toml
	@echo "make: creating .venv and installing bowtreesizer"
	test -x $(PYTHON) || python3 -m venv .venv
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

netlists: $(INSTALLED)
	$(PYTHON) -m bowtreesizer.cli emit $(DESIGN)

layouts: $(INSTALLED)
	$(PYTHON) -m bowtreesizer.cli build $(DESIGN)

# Run the tests, then the sign-off
# pytest exits with 5 when it collects nothing, which fails here as any other code does.
test: layouts
	@$(PYTHON) -m pytest -v -s; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make: pytest collected no tests"; fi; \
	exit $$status
	signoff run signoff/tsense256.toml

signoff: layouts
	signoff run signoff/tsense256.toml

clean:
	rm -rf build
