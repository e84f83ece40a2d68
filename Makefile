# ==============================================================================
# Makefile    set-up, layouts, netlists and the chopamp schematic
# ==============================================================================

PYTHON_BASE ?= python3
VENV        ?= .venv
PYTEST_ARGS ?=
EXTRAS      ?= test,size
PYTHON      := $(VENV)/bin/python
JALON       := $(PYTHON) -m jalon
OUT         := build/gds
SOURCES     := $(wildcard jalon/*.py jalon/*/*.py)

.PHONY: all prims clock chopamp test clean

all: prims clock chopamp

# ------------------------------------------------------------------------------
# set-up
# ------------------------------------------------------------------------------

$(PYTHON): pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[$(EXTRAS)]"
	touch $(PYTHON)

# ------------------------------------------------------------------------------
# example cells of section 2 of the plan and the ratioed sink arrays
# ------------------------------------------------------------------------------

prims: $(OUT)/pair.gds $(OUT)/ratio21.gds $(OUT)/ratio221.gds $(OUT)/quad.gds $(OUT)/resarray.gds \
       $(OUT)/caparray.gds $(OUT)/pair_ring.gds

$(OUT)/pair.gds: $(SOURCES) | $(PYTHON)
	$(JALON) prim pair --dev nfet_01v8 --w 4 --l 1 --fingers 8 --pattern ABBA --dummies 2 -o $(OUT)

$(OUT)/ratio21.gds: $(SOURCES) | $(PYTHON)
	$(JALON) prim pair --dev nfet_01v8 --w 2 --l 1 --fingers 2 --ratio 2:1 --dummies 2 --name ratio21 -o $(OUT)

$(OUT)/ratio221.gds: $(SOURCES) | $(PYTHON)
	$(JALON) prim pair --dev nfet_01v8 --w 2 --l 1 --fingers 2 --ratio 2:2:1 --dummies 2 --name ratio221 -o $(OUT)

$(OUT)/quad.gds: $(SOURCES) | $(PYTHON)
	$(JALON) prim quad --dev nfet_01v8 --w 1 --l 0.15 --half-dummies -o $(OUT)

$(OUT)/resarray.gds: $(SOURCES) | $(PYTHON)
	$(JALON) prim resarray --dev res_high_po --units 11 --ratio 1:10 -o $(OUT)

$(OUT)/caparray.gds: $(SOURCES) | $(PYTHON)
	$(JALON) prim caparray --dev cap_mim_m3_1 --unit 10x10 --count 8 --centroid -o $(OUT)

$(OUT)/pair_ring.gds: $(OUT)/pair.gds $(SOURCES) | $(PYTHON)
	$(JALON) prim ring --kind ptap --around $(OUT)/pair.gds -o $(OUT)

# ------------------------------------------------------------------------------
# clock path cell, drawn from its schematic in the order of its placement file
# ------------------------------------------------------------------------------

clock: $(OUT)/chopclk.gds

$(OUT)/chopclk.gds: design/chopamp/clock.spice design/chopamp/clock.place $(SOURCES) | $(PYTHON)
	$(JALON) prim logic --netlist design/chopamp/clock.spice --cell chopclk --order design/chopamp/clock.place -o $(OUT)

# ------------------------------------------------------------------------------
# chopamp schematic, filled from sizes.toml and joined with the clock path
# ------------------------------------------------------------------------------

CHOPAMP := design/chopamp

chopamp: build/chopamp/chopamp.spice

build/chopamp/chopamp.spice: $(CHOPAMP)/chopamp.spice $(CHOPAMP)/sizes.toml $(CHOPAMP)/clock.spice jalon/blocks/schematic.py | $(PYTHON)
	$(PYTHON) -m jalon.blocks.schematic --design $(CHOPAMP) $@ $(CHOPAMP)/clock.spice

# ------------------------------------------------------------------------------
# tests
# ------------------------------------------------------------------------------

test: | $(PYTHON)
	$(PYTHON) -m pytest -q --durations=15 $(PYTEST_ARGS)

clean:
	rm -rf build
