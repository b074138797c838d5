PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNER ?= tt_0p70v_25c
SAMPLE_CELLS := DFFHQNx2_ASAP7_75t_R INVx1_ASAP7_75t_R
CELLS := DFFHQNx2_ASAP7_75t_R DFFLQx4_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx3_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFHx1_ASAP7_75t_R INVx1_ASAP7_75t_R
RUN ?= make

export PYTHONPATH := $(CURDIR)

.PHONY: deps lib views datasheet sample sample-predicted sample-rs-check check test signoff-sample signoff clean
.SECONDEXPANSION:
.DELETE_ON_ERROR:

deps: build/.deps
build/.deps: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p build && touch $@

TABLES := $(foreach cell,$(CELLS),build/tables/$(CORNER)/$(cell).json)
VIEWS := $(foreach cell,$(CELLS),build/verilog/$(cell).v)
SAMPLE_VIEWS := $(foreach cell,$(SAMPLE_CELLS),build/sample/verilog/$(cell).v)

# release library at one corner, with the Verilog views checked against it
lib: $(TABLES) build/lib/jig_orbit_$(CORNER).lib views

build/tables/$(CORNER)/%.json: build/.deps
	$(PYTHON) -m jig_orbit.run --profile release --corner $(CORNER) --cell $* --out build/tables/$(CORNER) -j $(JOBS) --run "$(RUN)"

build/lib/$(CORNER)/%.lib: build/tables/$(CORNER)/%.json jig_orbit/write.py
	$(PYTHON) -m jig_orbit.write fragment $< $@

build/lib/jig_orbit_$(CORNER).lib: $(foreach cell,$(CELLS),build/lib/$(CORNER)/$(cell).lib)
	$(PYTHON) -m jig_orbit.write merge $(CORNER) $@ $^

# Verilog views: specify values from the typical corner, parsed back by Yosys and compared with the Liberty
views: $(VIEWS) $(foreach cell,$(CELLS),build/verilog/$(cell).ok)

build/verilog/%.v: build/tables/tt_0p70v_25c/%.json
	$(PYTHON) -m jig_orbit.verilog write $< $@

build/verilog/%.ok: build/verilog/%.v build/lib/jig_orbit_tt_0p70v_25c.lib
	$(PYTHON) -m jig_orbit.verilog check $< build/lib/jig_orbit_tt_0p70v_25c.lib $* && touch $@

# datasheet of the corners that have a library: Rs with its checks, and the inversion supply of every output arc
DATASHEET_CORNERS ?= $(CORNER)
RS_CHECKS := $(foreach corner,$(DATASHEET_CORNERS),build/rs/$(corner)/check.json)
INVERSIONS := $(foreach cell,$(CELLS),build/inversion/$(cell).json)

datasheet: $(RS_CHECKS:check.json=fit.json) $(RS_CHECKS:check.json=slopes.json) build/datasheet/.done

build/datasheet/.done: $(RS_CHECKS) build/rs/ideal.json $(INVERSIONS) jig_orbit/datasheet.py
	$(PYTHON) -m jig_orbit.datasheet --rs $(RS_CHECKS:check.json=fit.json) --checks $(RS_CHECKS) --inversion $(INVERSIONS) --out build/datasheet
	touch $@

build/rs/%/fit.json: build/lib/jig_orbit_%.lib jig_orbit/rs.py
	$(PYTHON) -m jig_orbit.rs fit $< $@

build/rs/%/slopes.json: build/rs/%/fit.json
	$(PYTHON) -m jig_orbit.rs slopes $< $@ -j $(JOBS) --run "$(RUN), Rs slopes at $*"

build/rs/%/check.json: build/rs/%/fit.json build/rs/%/slopes.json jig_orbit/rs.py
	$(PYTHON) -m jig_orbit.rs check build/rs/$*/fit.json build/rs/$*/slopes.json $@

build/rs/ideal.json build/sample/rs/ideal.json: build/.deps
	$(PYTHON) -m jig_orbit.rs ideal $@ --run "$(RUN), Rs of an ideal resistor"

build/inversion/%.json: build/.deps
	$(PYTHON) -m jig_orbit.inversion $* $@ -j $(JOBS) --run "$(RUN), inversion supplies of $*"

# CI sample: DFFHQNx2 and INVx1 on the short constraint index, fitted on six corners, tt_0p63v_125c predicted
SAMPLE_FIT := tt_0p56v_25c tt_0p56v_125c tt_0p70v_25c tt_0p70v_125c tt_0p77v_25c tt_0p77v_125c
SAMPLE_PREDICTED := tt_0p63v_125c
SAMPLE_LIBS := build/sample/lib/jig_orbit_tt_0p70v_25c.lib build/sample/lib/jig_orbit_$(SAMPLE_PREDICTED).lib
SAMPLE_HELDOUT := $(foreach cell,$(SAMPLE_CELLS),build/sample/heldout/$(SAMPLE_PREDICTED)/$(cell).json)
SAMPLE_TABLES := $(foreach corner,$(SAMPLE_FIT) $(SAMPLE_PREDICTED),$(foreach cell,$(SAMPLE_CELLS),build/sample/tables/$(corner)/$(cell).json))
SAMPLE_FRAGMENTS := $(foreach corner,tt_0p70v_25c $(SAMPLE_PREDICTED),$(foreach cell,$(SAMPLE_CELLS),build/sample/lib/$(corner)/$(cell).lib))

# every step is named, so that make keeps each and rebuilds none that is up to date
sample: $(SAMPLE_TABLES) $(SAMPLE_FRAGMENTS) $(SAMPLE_LIBS) $(SAMPLE_VIEWS) $(foreach cell,$(SAMPLE_CELLS),build/sample/verilog/$(cell).ok) $(SAMPLE_HELDOUT) \
	$(SAMPLE_RS:check.json=fit.json) $(SAMPLE_RS:check.json=slopes.json) $(SAMPLE_RS) build/sample/rs/ideal.json build/sample/inversion/DFFHQNx2_ASAP7_75t_R.json build/sample/datasheet/.done

# the predicted library alone, without its held-out runs
sample-predicted: $(filter build/sample/tables/$(SAMPLE_PREDICTED)/%,$(SAMPLE_TABLES)) $(filter build/sample/lib/$(SAMPLE_PREDICTED)/%,$(SAMPLE_FRAGMENTS)) build/sample/lib/jig_orbit_$(SAMPLE_PREDICTED).lib

# one command a cell builds every fit corner, and make runs it once for all targets of the pattern
SAMPLE_FITTED = $(foreach corner,$(SAMPLE_FIT),build/sample/tables/$(corner)/$(1).json)

$(call SAMPLE_FITTED,%): build/.deps
	$(PYTHON) -m jig_orbit.corners --profile sample --cell $* --fit $(SAMPLE_FIT) --out build/sample/tables -j $(JOBS) --run "$(RUN)"

build/sample/tables/$(SAMPLE_PREDICTED)/%.json: $$(call SAMPLE_FITTED,%)
	$(PYTHON) -m jig_orbit.predict $(SAMPLE_PREDICTED) $@ $^ --run "$(RUN)"

build/sample/heldout/$(SAMPLE_PREDICTED)/%.json: build/sample/tables/$(SAMPLE_PREDICTED)/%.json
	$(PYTHON) -m jig_orbit.heldout $< $@ -j $(JOBS)

build/sample/lib/%.lib: build/sample/tables/%.json jig_orbit/write.py
	$(PYTHON) -m jig_orbit.write fragment $< $@

build/sample/lib/jig_orbit_%.lib: $$(foreach cell,$$(SAMPLE_CELLS),build/sample/lib/%/$$(cell).lib)
	$(PYTHON) -m jig_orbit.write merge $* $@ $^

build/sample/verilog/%.v: build/sample/tables/tt_0p70v_25c/%.json
	$(PYTHON) -m jig_orbit.verilog write $< $@

build/sample/verilog/%.ok: build/sample/verilog/%.v build/sample/lib/jig_orbit_tt_0p70v_25c.lib
	$(PYTHON) -m jig_orbit.verilog check $< build/sample/lib/jig_orbit_tt_0p70v_25c.lib $* && touch $@

# Rs at both library corners of the sample, and the inversion supply of DFFHQNx2 CLK to QN
SAMPLE_RS := $(foreach corner,tt_0p70v_25c $(SAMPLE_PREDICTED),build/sample/rs/$(corner)/check.json)

sample-rs-check: $(SAMPLE_RS:check.json=fit.json) $(SAMPLE_RS:check.json=slopes.json) $(SAMPLE_RS)

build/sample/rs/%/fit.json: build/sample/lib/jig_orbit_%.lib jig_orbit/rs.py
	$(PYTHON) -m jig_orbit.rs fit $< $@

build/sample/rs/%/slopes.json: build/sample/rs/%/fit.json
	$(PYTHON) -m jig_orbit.rs slopes $< $@ -j $(JOBS) --run "$(RUN), Rs slopes at $*"

build/sample/rs/%/check.json: build/sample/rs/%/fit.json build/sample/rs/%/slopes.json jig_orbit/rs.py
	$(PYTHON) -m jig_orbit.rs check build/sample/rs/$*/fit.json build/sample/rs/$*/slopes.json $@

build/sample/inversion/DFFHQNx2_ASAP7_75t_R.json: build/.deps
	$(PYTHON) -m jig_orbit.inversion DFFHQNx2_ASAP7_75t_R $@ --arc CLK:QN -j $(JOBS) --run "$(RUN), inversion supply of DFFHQNx2 CLK to QN"

build/sample/datasheet/.done: $(SAMPLE_RS) build/sample/rs/ideal.json build/sample/inversion/DFFHQNx2_ASAP7_75t_R.json jig_orbit/datasheet.py
	$(PYTHON) -m jig_orbit.datasheet --rs $(SAMPLE_RS:check.json=fit.json) --checks $(SAMPLE_RS) \
		--inversion build/sample/inversion/DFFHQNx2_ASAP7_75t_R.json --out build/sample/datasheet
	touch $@

check: build/.deps
	$(PYTHON) -m pytest -q tests

signoff-sample: sample
	signoff run signoff/sample.toml

signoff: lib
	signoff run signoff/jig-orbit.toml

clean:
	rm -rf build/lib build/sample build/tables build/verilog build/rs build/inversion build/datasheet
