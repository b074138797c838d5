PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNER ?= tt_0p70v_25c
SAMPLE_CELLS := DFFHQNx2_ASAP7_75t_R INVx1_ASAP7_75t_R
CELLS := DFFHQNx2_ASAP7_75t_R DFFLQx4_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx3_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFHx1_ASAP7_75t_R INVx1_ASAP7_75t_R
RUN ?= make

export PYTHONPATH := $(CURDIR)

.PHONY: deps lib views sample check test signoff-sample signoff clean
.DELETE_ON_ERROR:

deps: build/.deps
build/.deps: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p build && touch $@

TABLES := $(foreach cell,$(CELLS),build/tables/$(CORNER)/$(cell).json)
SAMPLE_TABLES := $(foreach cell,$(SAMPLE_CELLS),build/sample/tables/tt_0p70v_25c/$(cell).json)
VIEWS := $(foreach cell,$(CELLS),build/verilog/$(cell).v)
SAMPLE_VIEWS := $(foreach cell,$(SAMPLE_CELLS),build/sample/verilog/$(cell).v)

# release library at one corner, with the Verilog views checked against it
lib: $(TABLES) build/lib/jig_orbit_$(CORNER).lib views

build/tables/$(CORNER)/%.json: build/.deps
	$(PYTHON) -m jig_orbit.run --profile release --corner $(CORNER) --cell $* --out build/tables/$(CORNER) -j $(JOBS) --run "$(RUN)"

build/lib/$(CORNER)/%.lib: build/tables/$(CORNER)/%.json
	$(PYTHON) -m jig_orbit.write fragment $< $@

build/lib/jig_orbit_$(CORNER).lib: $(foreach cell,$(CELLS),build/lib/$(CORNER)/$(cell).lib)
	$(PYTHON) -m jig_orbit.write merge $(CORNER) $@ $^

# Verilog views: specify values from the typical corner, parsed back by Yosys and compared with the Liberty
views: $(VIEWS) $(foreach cell,$(CELLS),build/verilog/$(cell).ok)

build/verilog/%.v: build/tables/tt_0p70v_25c/%.json
	$(PYTHON) -m jig_orbit.verilog write $< $@

build/verilog/%.ok: build/verilog/%.v build/lib/jig_orbit_tt_0p70v_25c.lib
	$(PYTHON) -m jig_orbit.verilog check $< build/lib/jig_orbit_tt_0p70v_25c.lib $* && touch $@

# CI sample: DFFHQNx2 and INVx1 on the short constraint index
sample: $(SAMPLE_TABLES) build/sample/lib/jig_orbit_tt_0p70v_25c.lib $(SAMPLE_VIEWS) $(foreach cell,$(SAMPLE_CELLS),build/sample/verilog/$(cell).ok)

build/sample/verilog/%.v: build/sample/tables/tt_0p70v_25c/%.json
	$(PYTHON) -m jig_orbit.verilog write $< $@

build/sample/verilog/%.ok: build/sample/verilog/%.v build/sample/lib/jig_orbit_tt_0p70v_25c.lib
	$(PYTHON) -m jig_orbit.verilog check $< build/sample/lib/jig_orbit_tt_0p70v_25c.lib $* && touch $@

build/sample/tables/tt_0p70v_25c/%.json: build/.deps
	$(PYTHON) -m jig_orbit.run --profile sample --corner tt_0p70v_25c --cell $* --out build/sample/tables/tt_0p70v_25c -j $(JOBS) --run "$(RUN)"

build/sample/lib/tt_0p70v_25c/%.lib: build/sample/tables/tt_0p70v_25c/%.json
	$(PYTHON) -m jig_orbit.write fragment $< $@

build/sample/lib/jig_orbit_tt_0p70v_25c.lib: $(foreach cell,$(SAMPLE_CELLS),build/sample/lib/tt_0p70v_25c/$(cell).lib)
	$(PYTHON) -m jig_orbit.write merge tt_0p70v_25c $@ $^

check: build/.deps
	$(PYTHON) -m pytest -q tests

signoff-sample: sample
	signoff run signoff/sample.toml

signoff: lib
	signoff run signoff/jig-orbit.toml

clean:
	rm -rf build/lib build/sample build/tables build/verilog
