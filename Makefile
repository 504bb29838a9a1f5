# gazlet build, sign-off and tests

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHECKS := gain enc startup loopgain extrapolation ktc

.PHONY: all install layouts cells signoff test checks clean

all: signoff

# Install the package and its Python dependencies once
install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p build
	touch $@

# Build only: layouts, schematics and bench decks, never sign-off
layouts: install cells

# Build with no install, for the copies in which signoff plants a fault
cells:
	$(PYTHON) -m gazlet.build --out build

# Sign off every configuration and the channel's schematic, and fail when any of them fails
signoff: layouts
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff run signoff/channel.toml -D view=-schematic"; \
	signoff run signoff/channel.toml -D view=-schematic || status=1; \
	exit $$status

test: install
	$(PYTHON) -m pytest -q

# Run the channel's own checks on the built netlist and layout, and fail when any of them fails
checks: layouts
	@status=0; \
	for check in $(CHECKS); do \
		echo "== check $$check"; \
		$(PYTHON) -m gazlet.checks.$$check || status=1; \
	done; \
	echo "== check guard"; \
	$(PYTHON) -m gazlet.checks.guard build/gds/gazlet_channel.gds || status=1; \
	exit $$status

clean:
	rm -rf build
