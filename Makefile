PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNER ?= tt_0p70v_25c
SAMPLE_CELLS := DFFHQNx2_ASAP7_75t_R INVx1_ASAP7_75t_R
CELLS := DFFHQNx2_ASAP7_75t_R DFFLQx4_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx3_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFHx1_ASAP7_75t_R INVx1_ASAP7_75t_R
RUN ?= make

export PYTHONPATH := $(CURDIR)

.PHONY: deps lib views datasheet design release release-libs sample sample-predicted sample-rs-check sample-miller-check check test signoff-sample signoff clean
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
	$(PYTHON) -m jig_orbit.tables.run --profile release --corner $(CORNER) --cell $* --out build/tables/$(CORNER) -j $(JOBS) --run "$(RUN)"

build/lib/$(CORNER)/%.lib: build/tables/$(CORNER)/%.json jig_orbit/views/write.py
	$(PYTHON) -m jig_orbit.views.write fragment $< $@

build/lib/jig_orbit_$(CORNER).lib: $(foreach cell,$(CELLS),build/lib/$(CORNER)/$(cell).lib)
	$(PYTHON) -m jig_orbit.views.write merge $(CORNER) $@ $^

# Verilog views: specify values from the typical corner, parsed back by Yosys and compared with the Liberty
views: $(VIEWS) $(foreach cell,$(CELLS),build/verilog/$(cell).ok)

build/verilog/%.v: build/tables/tt_0p70v_25c/%.json
	$(PYTHON) -m jig_orbit.views.verilog write $< $@

build/verilog/%.ok: build/verilog/%.v build/lib/jig_orbit_tt_0p70v_25c.lib
	$(PYTHON) -m jig_orbit.views.verilog check $< build/lib/jig_orbit_tt_0p70v_25c.lib $* && touch $@

# datasheet of the corners that have a library: Rs with its checks, and the inversion supply of every output arc
DATASHEET_CORNERS ?= $(CORNER)
RS_CHECKS := $(foreach corner,$(DATASHEET_CORNERS),build/rs/$(corner)/check.json)
INVERSIONS := $(foreach cell,$(CELLS),build/inversion/$(cell).json)

datasheet: $(RS_CHECKS:check.json=fit.json) $(RS_CHECKS:check.json=slopes.json) build/datasheet/.done

WIRE_FIGURES := $(foreach corner,$(DATASHEET_CORNERS),build/wires/$(corner)/figures.json)
WIRE_DIRECT := $(foreach corner,$(filter tt_0p70v_25c tt_0p56v_m40c tt_0p77v_125c,$(DATASHEET_CORNERS)),build/wires/$(corner)/direct.json)
WIRE_BOUND := $(WIRE_DIRECT:direct.json=bound.json)

build/datasheet/.done: $(RS_CHECKS) build/rs/ideal.json $(INVERSIONS) $(WIRE_FIGURES) $(WIRE_DIRECT) $(WIRE_BOUND) jig_orbit/figures/datasheet.py
	$(PYTHON) -m jig_orbit.figures.datasheet --rs $(RS_CHECKS:check.json=fit.json) --checks $(RS_CHECKS) --inversion $(INVERSIONS) \
		--wires $(WIRE_FIGURES) $(if $(WIRE_DIRECT),--direct $(WIRE_DIRECT) --bound $(WIRE_BOUND)) --out build/datasheet
	touch $@

# wire figures: the reduced model at every library corner, and the fixed sample of direct coupled runs at the three corners
# of the architecture that have a library; a miss may pass only while signoff/pending names it
PERIOD ?= 1000

build/wires/%/figures.json: build/lib/jig_orbit_%.lib build/wire/test_lef.json jig_orbit/wires/coupled.py signoff/pending
	$(PYTHON) -m jig_orbit.wires.coupled figures $< build/wire/test_lef.json $@ --period $(PERIOD) --scope release --pending signoff/pending \
		-j $(JOBS) --run "$(RUN), wire figures at $*"

build/wires/%/direct.json: build/lib/jig_orbit_%.lib build/wire/test_lef.json jig_orbit/wires/coupled.py jig_orbit/wires/crosstalk.py signoff/pending
	$(PYTHON) -m jig_orbit.wires.crosstalk sample $< build/wire/test_lef.json $@ --scope release --pending signoff/pending -j $(JOBS) \
		--run "$(RUN), direct coupled runs at $*"

build/wires/%/bound.json: build/lib/jig_orbit_%.lib build/wire/test_lef.json jig_orbit/wires/coupled.py jig_orbit/wires/crosstalk.py signoff/pending
	$(PYTHON) -m jig_orbit.wires.crosstalk bound $< build/wire/test_lef.json $@ --period $(PERIOD) --scope release --pending signoff/pending \
		-j $(JOBS) --run "$(RUN), direct runs at the maximum usable length at $*"

build/rs/%/fit.json: build/lib/jig_orbit_%.lib jig_orbit/figures/rs.py
	$(PYTHON) -m jig_orbit.figures.rs fit $< $@

build/rs/%/slopes.json: build/rs/%/fit.json
	$(PYTHON) -m jig_orbit.figures.rs slopes $< $@ -j $(JOBS) --run "$(RUN), Rs slopes at $*"

build/rs/%/check.json: build/rs/%/fit.json build/rs/%/slopes.json jig_orbit/figures/rs.py
	$(PYTHON) -m jig_orbit.figures.rs check build/rs/$*/fit.json build/rs/$*/slopes.json $@

build/rs/ideal.json build/sample/rs/ideal.json: build/.deps
	$(PYTHON) -m jig_orbit.figures.rs ideal $@ --run "$(RUN), Rs of an ideal resistor"

build/inversion/%.json: build/.deps
	$(PYTHON) -m jig_orbit.figures.inversion $* $@ -j $(JOBS) --run "$(RUN), inversion supplies of $*"

# flop-and-wire design: Yosys mapping, wire ladders from the test LEF, SPEF, OpenSTA, SDF and timed paths in ngspice.
# The kit's technology LEF gives no R or C, so every line takes the test values of tests/cases/wire_tech.lef.
DESIGN_STEPS = $(1)/$(2).json $(1)/lines.json $(1)/$(2).spef $(1)/sta/readback.json $(1)/$(2).sdf $(1)/sdf.json $(1)/paths.json

define design_rules
$(1)/$(2).json: design/$(2).v $(3) jig_orbit/wires/design.py design/inverter_map.v config/wires.toml
	$$(PYTHON) -m jig_orbit.wires.design map design/$(2).v $(2) $(3) $(1)

$(1)/lines.json: $(5) $(1)/$(2).json $(4) config/wires.toml jig_orbit/wires/wire.py
	$$(PYTHON) -m jig_orbit.wires.wire lines $(5) $(2) $(1)/$(2).json $(3) $(4) $$@

$(1)/$(2).spef: $(1)/$(2).json $(1)/lines.json $(5) jig_orbit/views/spef.py
	$$(PYTHON) -m jig_orbit.views.spef $(1)/$(2).json $(1)/lines.json $(5) $$@

$(1)/sta/readback.json: $(1)/$(2).spef $(1)/$(2).json sta/readback.tcl sta/flop_wire.sdc jig_orbit/wires/design.py
	$$(PYTHON) -m jig_orbit.wires.design readback $(1)/$(2).json $(2) $(1)/$(2).spef $(1)/sta --lib $(3)

$(1)/$(2).sdf: $(1)/sta/readback.json jig_orbit/views/sdf.py
	$$(PYTHON) -m jig_orbit.views.sdf write $(1)/sta/readback.json $$@

$(1)/sdf.json: $(1)/$(2).sdf $(1)/sta/readback.json sta/read_sdf.tcl
	$$(PYTHON) -m jig_orbit.views.sdf check $(1)/sta/readback.json $(1)/$(2).sdf --report $$@

$(1)/paths.json: $(1)/$(2).json $(1)/$(2).spef $(1)/sta/readback.json signoff/pending jig_orbit/wires/paths.py decks/path.sp
	$$(PYTHON) -m jig_orbit.wires.paths $(1)/$(2).json $(2) $(1)/$(2).spef $(1)/sta/paths.json $(6) $$@ -j $$(JOBS) --run "$$(RUN), timed paths of $(2) at $(6)"
endef

build/wire/test_lef.json build/sample/wire/test_lef.json: tests/cases/wire_tech.lef jig_orbit/wires/wire.py
	$(PYTHON) -m jig_orbit.wires.wire params $< $@

DESIGN_CORNERS ?= $(CORNER)
$(foreach corner,$(DESIGN_CORNERS),$(eval $(call design_rules,build/design/$(corner),flop_wire,build/lib/jig_orbit_$(corner).lib,build/rs/$(corner)/fit.json,build/wire/test_lef.json,$(corner))))

design: $(foreach corner,$(DESIGN_CORNERS),$(call DESIGN_STEPS,build/design/$(corner),flop_wire))

# release: the seven cells at the nine direct corners, each cell in one run on indices shared by its corners; the seven
# predicted corners from the scaling model, each cell judged by its residual at the fit corners and by direct runs at the
# sample of grid points, or simulated there on the joined indices where the corner's direct list in config/corners.toml
# names it; a library per corner of the cells that pass, the Verilog views from the typical corner, and signoff. The two
# corner lists are those of config/corners.toml, which tests/test_release.py compares with these.
RELEASE_FIT := tt_0p56v_m40c tt_0p56v_25c tt_0p56v_125c tt_0p70v_m40c tt_0p70v_25c tt_0p70v_125c tt_0p77v_m40c tt_0p77v_25c tt_0p77v_125c
RELEASE_PREDICTED := tt_0p56v_m55c tt_0p63v_m55c tt_0p63v_m40c tt_0p63v_25c tt_0p63v_125c tt_0p70v_m55c tt_0p77v_m55c
RELEASE_CELLS ?= $(CELLS)
RELEASE_FITTED = $(foreach corner,$(RELEASE_FIT),build/release/tables/$(corner)/$(1).json)
RELEASE_SUMMARIES := $(foreach corner,$(RELEASE_FIT) $(RELEASE_PREDICTED),build/release/lib/jig_orbit_$(corner).json)
RELEASE_VIEWS := $(foreach cell,$(RELEASE_CELLS),build/release/verilog/$(cell).v build/release/verilog/$(cell).ok)

release: release-libs
	signoff run signoff/jig-orbit.toml

release-libs: $(RELEASE_SUMMARIES) $(RELEASE_VIEWS) build/release/pending-rows.txt

$(call RELEASE_FITTED,%): build/.deps
	$(PYTHON) -m jig_orbit.tables.corners --profile release --cell $* --out build/release/tables -j $(JOBS) --run "$(RUN), direct corners of $*"

# build/release/verdict/<corner>/<cell>.json
build/release/verdict/%.json: $$(call RELEASE_FITTED,$$(notdir $$*)) config/corners.toml jig_orbit/model/judge.py jig_orbit/model/predict.py jig_orbit/model/fit.py jig_orbit/model/heldout.py
	$(PYTHON) -m jig_orbit.model.judge $(patsubst %/,%,$(dir $*)) $@ --fit $(call RELEASE_FITTED,$(notdir $*)) \
		--table build/release/tables/$*.json --heldout build/release/heldout/$*.json -j $(JOBS) --run "$(RUN), $(notdir $*) predicted at $(patsubst %/,%,$(dir $*))"

$(foreach corner,$(RELEASE_FIT),build/release/lib/jig_orbit_$(corner).json): build/release/lib/jig_orbit_%.json: \
		$$(foreach cell,$$(RELEASE_CELLS),build/release/tables/%/$$(cell).json) jig_orbit/views/release.py jig_orbit/views/write.py
	$(PYTHON) -m jig_orbit.views.release merge $* build/release/lib/jig_orbit_$*.lib --tables $(filter %.json,$^)

$(foreach corner,$(RELEASE_PREDICTED),build/release/lib/jig_orbit_$(corner).json): build/release/lib/jig_orbit_%.json: \
		$$(foreach cell,$$(RELEASE_CELLS),build/release/verdict/%/$$(cell).json) jig_orbit/views/release.py jig_orbit/views/write.py
	$(PYTHON) -m jig_orbit.views.release merge $* build/release/lib/jig_orbit_$*.lib --verdicts $(filter %.json,$^)

build/release/verilog/%.v: build/release/tables/tt_0p70v_25c/%.json
	$(PYTHON) -m jig_orbit.views.verilog write $< $@

build/release/verilog/%.ok: build/release/verilog/%.v build/release/lib/jig_orbit_tt_0p70v_25c.json
	$(PYTHON) -m jig_orbit.views.verilog check $< build/release/lib/jig_orbit_tt_0p70v_25c.lib $* && touch $@

# the pending rows of every cell and corner that the release does not write, to compare with signoff/pending
build/release/pending-rows.txt: $(RELEASE_SUMMARIES)
	$(PYTHON) -m jig_orbit.views.release rows $^ --cells $(CELLS) > $@

# CI sample: DFFHQNx2 and INVx1 on the short constraint index, fitted on six corners, tt_0p63v_125c predicted
SAMPLE_FIT := tt_0p56v_25c tt_0p56v_125c tt_0p70v_25c tt_0p70v_125c tt_0p77v_25c tt_0p77v_125c
SAMPLE_PREDICTED := tt_0p63v_125c
SAMPLE_LIBS := build/sample/lib/jig_orbit_tt_0p70v_25c.lib build/sample/lib/jig_orbit_$(SAMPLE_PREDICTED).lib
SAMPLE_HELDOUT := $(foreach cell,$(SAMPLE_CELLS),build/sample/heldout/$(SAMPLE_PREDICTED)/$(cell).json)
SAMPLE_TABLES := $(foreach corner,$(SAMPLE_FIT) $(SAMPLE_PREDICTED),$(foreach cell,$(SAMPLE_CELLS),build/sample/tables/$(corner)/$(cell).json))
SAMPLE_FRAGMENTS := $(foreach corner,tt_0p70v_25c $(SAMPLE_PREDICTED),$(foreach cell,$(SAMPLE_CELLS),build/sample/lib/$(corner)/$(cell).lib))
SAMPLE_RS := $(foreach corner,tt_0p70v_25c $(SAMPLE_PREDICTED),build/sample/rs/$(corner)/check.json)

# every step is named, so that make keeps each and rebuilds none that is up to date
sample: $(SAMPLE_TABLES) $(SAMPLE_FRAGMENTS) $(SAMPLE_LIBS) $(SAMPLE_VIEWS) $(foreach cell,$(SAMPLE_CELLS),build/sample/verilog/$(cell).ok) $(SAMPLE_HELDOUT) \
	$(SAMPLE_RS:check.json=fit.json) $(SAMPLE_RS:check.json=slopes.json) $(SAMPLE_RS) build/sample/rs/ideal.json build/sample/inversion/DFFHQNx2_ASAP7_75t_R.json build/sample/datasheet/.done \
	build/sample/wire/test_lef.json $(call DESIGN_STEPS,build/sample/design/tt_0p70v_25c,flop_wire_sample) build/sample/wires/tt_0p70v_25c/direct.json

# the predicted library alone, without its held-out runs
sample-predicted: $(filter build/sample/tables/$(SAMPLE_PREDICTED)/%,$(SAMPLE_TABLES)) $(filter build/sample/lib/$(SAMPLE_PREDICTED)/%,$(SAMPLE_FRAGMENTS)) build/sample/lib/jig_orbit_$(SAMPLE_PREDICTED).lib

# one command a cell builds every fit corner, and make runs it once for all targets of the pattern
SAMPLE_FITTED = $(foreach corner,$(SAMPLE_FIT),build/sample/tables/$(corner)/$(1).json)

$(call SAMPLE_FITTED,%): build/.deps
	$(PYTHON) -m jig_orbit.tables.corners --profile sample --cell $* --fit $(SAMPLE_FIT) --out build/sample/tables -j $(JOBS) --run "$(RUN)"

build/sample/tables/$(SAMPLE_PREDICTED)/%.json: $$(call SAMPLE_FITTED,%) config/corners.toml
	$(PYTHON) -m jig_orbit.model.predict $(SAMPLE_PREDICTED) $@ $(filter %.json,$^) --run "$(RUN)"

build/sample/heldout/$(SAMPLE_PREDICTED)/%.json: build/sample/tables/$(SAMPLE_PREDICTED)/%.json
	$(PYTHON) -m jig_orbit.model.heldout $< $@ -j $(JOBS)

build/sample/lib/%.lib: build/sample/tables/%.json jig_orbit/views/write.py
	$(PYTHON) -m jig_orbit.views.write fragment $< $@

build/sample/lib/jig_orbit_%.lib: $$(foreach cell,$$(SAMPLE_CELLS),build/sample/lib/%/$$(cell).lib)
	$(PYTHON) -m jig_orbit.views.write merge $* $@ $^

build/sample/verilog/%.v: build/sample/tables/tt_0p70v_25c/%.json
	$(PYTHON) -m jig_orbit.views.verilog write $< $@

build/sample/verilog/%.ok: build/sample/verilog/%.v build/sample/lib/jig_orbit_tt_0p70v_25c.lib
	$(PYTHON) -m jig_orbit.views.verilog check $< build/sample/lib/jig_orbit_tt_0p70v_25c.lib $* && touch $@

# Rs at both library corners of the sample, and the inversion supply of DFFHQNx2 CLK to QN
sample-rs-check: $(SAMPLE_RS:check.json=fit.json) $(SAMPLE_RS:check.json=slopes.json) $(SAMPLE_RS)

build/sample/rs/%/fit.json: build/sample/lib/jig_orbit_%.lib jig_orbit/figures/rs.py
	$(PYTHON) -m jig_orbit.figures.rs fit $< $@

build/sample/rs/%/slopes.json: build/sample/rs/%/fit.json
	$(PYTHON) -m jig_orbit.figures.rs slopes $< $@ -j $(JOBS) --run "$(RUN), Rs slopes at $*"

build/sample/rs/%/check.json: build/sample/rs/%/fit.json build/sample/rs/%/slopes.json jig_orbit/figures/rs.py
	$(PYTHON) -m jig_orbit.figures.rs check build/sample/rs/$*/fit.json build/sample/rs/$*/slopes.json $@

build/sample/inversion/DFFHQNx2_ASAP7_75t_R.json: build/.deps
	$(PYTHON) -m jig_orbit.figures.inversion DFFHQNx2_ASAP7_75t_R $@ --arc CLK:QN -j $(JOBS) --run "$(RUN), inversion supply of DFFHQNx2 CLK to QN"

build/sample/datasheet/.done: $(SAMPLE_RS) build/sample/rs/ideal.json build/sample/inversion/DFFHQNx2_ASAP7_75t_R.json jig_orbit/figures/datasheet.py
	$(PYTHON) -m jig_orbit.figures.datasheet --rs $(SAMPLE_RS:check.json=fit.json) --checks $(SAMPLE_RS) \
		--inversion build/sample/inversion/DFFHQNx2_ASAP7_75t_R.json --out build/sample/datasheet
	touch $@

# wire model of the CI sample: DFFHQNx2 CLK to QN on M2 at 10 and 500 um, reduced and direct. The Miller fault's check reads
# the direct runs that make sample wrote and recomputes the reduced figure with the code as it stands, so it names no prerequisite.
SAMPLE_WIRES := build/sample/wires/tt_0p70v_25c/direct.json

$(SAMPLE_WIRES): build/sample/lib/jig_orbit_tt_0p70v_25c.lib build/sample/wire/test_lef.json jig_orbit/wires/coupled.py jig_orbit/wires/crosstalk.py signoff/pending
	$(PYTHON) -m jig_orbit.wires.crosstalk sample $< build/sample/wire/test_lef.json $@ --cell DFFHQNx2_ASAP7_75t_R --arc CLK:QN --layer M2 \
		--length 10 --length 500 --scope sample --pending signoff/pending -j $(JOBS) --run "$(RUN), direct coupled runs of DFFHQNx2 CLK to QN"

sample-miller-check:
	$(PYTHON) -m jig_orbit.wires.crosstalk fault-check $(SAMPLE_WIRES) build/sample/lib/jig_orbit_tt_0p70v_25c.lib build/sample/wire/test_lef.json

# the CI design at the sample's typical corner
$(eval $(call design_rules,build/sample/design/tt_0p70v_25c,flop_wire_sample,build/sample/lib/jig_orbit_tt_0p70v_25c.lib,build/sample/rs/tt_0p70v_25c/fit.json,build/sample/wire/test_lef.json,tt_0p70v_25c))

check: build/.deps
	$(PYTHON) -m pytest -q tests

signoff-sample: sample
	signoff run signoff/sample.toml

signoff: lib
	signoff run signoff/jig-orbit.toml

clean:
	rm -rf build/lib build/sample build/tables build/verilog build/rs build/inversion build/datasheet build/wire build/design build/wires
