SHELL := /bin/bash
PYTHON := python3

.PHONY: all netlist views signoff test install tables gmid-check start bench-trim bench-accuracy variant crossings size clean

all: netlist views signoff

netlist:
	$(PYTHON) -m arctrim netlist
	$(PYTHON) -m arctrim bench

# arctrim draw checks for Magic and its start-up file under PDK_ROOT before it draws.
views: netlist
	$(PYTHON) -m arctrim sizing-tcl
	$(PYTHON) -m arctrim draw

# The verdict is the last line of build/signoff.out, and the exit code goes to build/signoff.rc.
signoff:
	@mkdir -p build
	@rm -f build/signoff.out build/signoff.rc
	signoff run signoff/idsm.toml 2>&1 | tee build/signoff.out; \
	  status=$${PIPESTATUS[0]}; echo $$status >build/signoff.rc; exit $$status

# We install the dependencies only, not the package, because an editable install would point
# at whichever clone ran last. The recipes and pytest take arctrim from the checkout.
install:
	@$(PYTHON) -c "import jinja2, numpy, scipy, matplotlib, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --root-user-action=ignore --disable-pip-version-check \
	    $$($(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')

# pytest's exit code goes to build/pytest.rc, and the sign-off runs whatever it was.
test: install
	@mkdir -p build
	$(PYTHON) -m pytest -q tests; echo $$? >build/pytest.rc
	$(MAKE) views signoff; status=$$?; \
	  pytest=$$(cat build/pytest.rc); \
	  if [ "$$pytest" != 0 ]; then echo "pytest exited with $$pytest"; exit 1; fi; exit $$status

# The gm/ID tables are a view of the installed kit, so they are built, never committed, and built
# again when the kit's library or the grid changes.
tables: build/tables/gmid/written.txt

build/tables/gmid/written.txt: $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice templates/gmid/grid.toml templates/gmid/sweep.sp.j2
	$(PYTHON) -m arctrim gmid $(if $(RUN),--run $(RUN))

gmid-check: tables
	$(PYTHON) -m arctrim gmid-check $(if $(RUN),--run $(RUN))

start: tables
	$(PYTHON) -m arctrim start $(if $(RUN),--run $(RUN))

bench-trim:
	$(PYTHON) -m arctrim bench-trim $(if $(RUN),--run $(RUN))

bench-accuracy:
	$(PYTHON) -m arctrim bench-accuracy $(if $(RUN),--run $(RUN))

# make variant NAME=wide draws and judges design/variants/wide.toml (NAME may list several).
variant:
	$(PYTHON) -m arctrim variant $(NAME)

# The crossings run once outside CI, on the extracted cells, before the corners count as closed.
CROSSINGS = $(shell $(PYTHON) -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("signoff/crossings.toml", "rb"))["corner"]))')

# Each crossing's runs go to build/crossings/NAME. A missed row makes signoff sim exit non-zero,
# and the crossings that missed are named at the end.
crossings: views
	@missed=""; for corner in $(CROSSINGS); do \
	  signoff sim signoff/crossings.toml amp --corner $$corner --out build/crossings/$$corner || missed="$$missed $$corner"; \
	done; \
	if [ -n "$$missed" ]; then echo "crossings missed:$$missed"; exit 1; fi; echo "every crossing met"

size:
	$(PYTHON) -m arctrim size

clean:
	rm -rf build
