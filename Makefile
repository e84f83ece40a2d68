# ==============================================================================
# Makefile    layouts and netlists of the example cells
# ==============================================================================

PYTHON ?= python3
JALON  ?= $(PYTHON) -m jalon
OUT    := build/gds

.PHONY: all prims test clean

all: prims

prims: $(OUT)/pair.gds

# example pair of section 2 of the plan
$(OUT)/pair.gds: $(wildcard jalon/*.py jalon/prim/*.py)
	$(JALON) prim pair --dev nfet_01v8 --w 4 --l 1 --fingers 8 --pattern ABBA --dummies 2 -o $(OUT)

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
