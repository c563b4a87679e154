PYTHON ?= python3
SPEC ?= specs/dai.toml

.PHONY: install build signoff test

install:
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"

# The first chip's core misses the window budget, so its design is written marked as missed
build: install
	$(PYTHON) -m dawn_gyrator size $(SPEC) --accept-window-miss
	$(PYTHON) -m dawn_gyrator build $(SPEC)

signoff: build
	signoff run signoff/dai.toml

test: install
	$(PYTHON) -m pytest -q
