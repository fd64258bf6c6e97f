SHELL := /bin/bash
PYTHON := python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(patsubst templates/cells/%.spice.j2,%,$(wildcard templates/cells/*.spice.j2))
DRAWN := $(foreach cell,$(CELLS),$(if $(wildcard layout/$(cell).tcl),$(cell)))

.PHONY: all netlist views signoff test install bench-trim bench-accuracy crossings size clean

all: netlist views signoff

netlist:
	$(PYTHON) -m arctrim netlist
	$(PYTHON) -m arctrim bench

views: netlist
	$(PYTHON) -m arctrim sizing-tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/gds
	@for cell in $(DRAWN); do \
	  echo "magic layout/$$cell.tcl"; \
	  rm -f build/gds/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null >build/gds/$$cell.log 2>&1 \
	    || { tail -20 build/gds/$$cell.log; exit 1; }; \
	  test -s build/gds/$$cell.gds || { tail -20 build/gds/$$cell.log; echo "layout/$$cell.tcl wrote no build/gds/$$cell.gds"; exit 1; }; \
	done

# The verdict is the last line of build/signoff.out, and the exit code goes to build/signoff.rc.
signoff:
	@mkdir -p build
	@rm -f build/signoff.out build/signoff.rc
	signoff run signoff/idsm.toml 2>&1 | tee build/signoff.out; \
	  status=$${PIPESTATUS[0]}; echo $$status >build/signoff.rc; exit $$status

# We install the dependencies only, not the package, because an editable install would point
# at whichever clone ran last. The recipes and pytest take arctrim from the checkout.
install:
	@$(PYTHON) -c "import jinja2, numpy, scipy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --root-user-action=ignore --disable-pip-version-check \
	    $$($(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')

# pytest's exit code goes to build/pytest.rc, and the sign-off runs whatever it was.
test: install
	@mkdir -p build
	$(PYTHON) -m pytest -q tests; echo $$? >build/pytest.rc
	$(MAKE) views signoff; status=$$?; \
	  pytest=$$(cat build/pytest.rc); \
	  if [ "$$pytest" != 0 ]; then echo "pytest exited with $$pytest"; exit 1; fi; exit $$status

bench-trim:
	$(PYTHON) -m arctrim bench-trim

bench-accuracy:
	$(PYTHON) -m arctrim bench-accuracy $(if $(RUN),--run $(RUN))

# The crossings run once outside CI, on the extracted cells, before the corners count as closed.
CROSSINGS = $(shell $(PYTHON) -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("signoff/crossings.toml", "rb"))["corner"]))')

crossings: views
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim signoff/crossings.toml amp --corner $$corner || status=1; \
	done; exit $$status

size:
	$(PYTHON) -m arctrim size

clean:
	rm -rf build
