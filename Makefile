KIT ?= sky130hd
CORNER ?= tt_025C_0v40
PYTHON ?= python3
OVM = $(PYTHON) -m ovmargin.cli

CELLS_sky130hd = sky130_fd_sc_hd__a2bb2o_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1
CELLS_ihp-sg13g2 = sg13g2_a21oi_2 sg13g2_xor2_1 sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_nor2_1
CELLS_asap7 = NAND2xp33_ASAP7_75t_R NOR2xp33_ASAP7_75t_R INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R
CELLS ?= $(CELLS_$(KIT))
NOISE_CELLS_sky130hd = $(CELLS_sky130hd) sky130_fd_sc_hd__ebufn_4
NOISE_CELLS_ihp-sg13g2 = $(CELLS_ihp-sg13g2)
NOISE_CELLS_asap7 = $(CELLS_asap7)
NOISE_CELLS ?= $(NOISE_CELLS_$(KIT))

BUILD = build/$(KIT)/$(CORNER)
KITLIB = build/$(KIT)/kit.lib
VIEW = $(BUILD)/$(KIT)_ovmargin_$(CORNER).lib
LIBDIR = lib/$(KIT)/$(CORNER)

# CI sample; each kit's counts are its simulated decks, then points (derived in doc/ci.md)
SAMPLE_CORES = 0,1
SAMPLE_KITS = sky130hd ihp-sg13g2 asap7
SAMPLE_COUNTS_sky130hd = 124 8050
SAMPLE_COUNTS_ihp-sg13g2 = 36 1220
SAMPLE_COUNTS_asap7 = 18 540
SAMPLE_STEPS = $(MAKE) KIT=sky130hd CORNER=tt_025C_0v40 CELLS=sky130_fd_sc_hd__nand2_1 views && \
    $(MAKE) KIT=sky130hd CORNER=tt_025C_0v40 LOOP_ARC=sky130_fd_sc_hd__nand2_1:A loop-sample && \
    $(MAKE) KIT=sky130hd CORNER=tt_025C_0v40 noise-sample && \
    $(MAKE) KIT=ihp-sg13g2 CORNER=tt_025C_1v20 CELLS=sg13g2_inv_1 views && \
    $(MAKE) KIT=asap7 CORNER=tt_025C_0v40 CELLS=INVx1_ASAP7_75t_R views

.PHONY: paths-check paths views lib noise noise-lib noise-dc noise-sample glitch-sample noise-sample-view noise-sample-playback loop-sample test sample check ci clean roundtrip

views: $(VIEW)

$(KITLIB):
	$(OVM) extract --kit $(KIT) --out $@

$(BUILD)/fo4.json:
	$(OVM) fo4 --kit $(KIT) --corner $(CORNER) --build $(BUILD)

# A cell that fails leaves CELL.missing instead of CELL.lib, and the merge lists it.
$(BUILD)/cells/%.done: $(KITLIB) $(BUILD)/fo4.json
	$(OVM) cell --kit $(KIT) --corner $(CORNER) --cell $* --kit-lib $(KITLIB) --build $(BUILD)
	touch $@

$(VIEW): $(foreach cell,$(CELLS),$(BUILD)/cells/$(cell).done)
	$(OVM) view --build $(BUILD) --out $@ $(CELLS)

# Transfer curves need no timing view, so they run for every cell, its view built or not.
$(BUILD)/noise/%.done: $(KITLIB)
	$(OVM) transfer --kit $(KIT) --corner $(CORNER) --cell $* --kit-lib $(KITLIB) --build $(BUILD)
	touch $@

# The closed-loop check of the largest square runs at 0.4 V, where each kit's FO4 sets its time scale.
LOOP_CORNERS = tt_025C_0v40
LOOP = $(filter $(CORNER),$(LOOP_CORNERS))

noise-dc: $(foreach cell,$(NOISE_CELLS),$(BUILD)/noise/$(cell).done) $(if $(LOOP),$(BUILD)/fo4.json)
	$(OVM) benchmark --kit $(KIT) --corner $(CORNER) --build $(BUILD)
	$(if $(LOOP),$(OVM) loopcheck --kit $(KIT) --corner $(CORNER) --build $(BUILD))

# The sample's transfer deck and the closed-loop check of one arc, an accuracy gate
LOOP_ARC = sky130_fd_sc_hd__nand2_1:A
loop-sample: $(BUILD)/noise/$(firstword $(subst :, ,$(LOOP_ARC))).done $(BUILD)/fo4.json
	$(OVM) loopcheck --kit $(KIT) --corner $(CORNER) --build $(BUILD) --arc $(LOOP_ARC) --no-benchmark

# Glitch tables need the transfer step's chain limits, and the corner's FO4 and inverter input
# capacitance. GLITCH_ARCS (PIN:OUTPUT ...) limits a cell to a sample of its arcs.
GLITCH = $(BUILD)/noise/glitch
GLITCH_ARCS =
$(GLITCH)/%.json: $(BUILD)/noise/%.done $(BUILD)/fo4.json
	$(OVM) glitch --kit $(KIT) --corner $(CORNER) --cell $* --kit-lib $(KITLIB) --build $(BUILD) \
	    $(foreach arc,$(GLITCH_ARCS),--arc $(arc))

# The noise view of a cell holds its timing view with the glitch tables and transfer figures added.
# A cell whose timing view or a glitch table is left out gets CELL.missing with the reason instead.
NOISE_TIMING = $(BUILD)/cells
NOISE_VIEW = $(BUILD)/$(KIT)_ovmargin_$(CORNER)_noise.lib
$(BUILD)/noise/%.view: $(GLITCH)/%.json $(if $(filter $(BUILD)/cells,$(NOISE_TIMING)),$(BUILD)/cells/%.done)
	$(OVM) noise-view --timing $(NOISE_TIMING)/$*.lib --glitch $< --transfer $(BUILD)/noise/$*.json \
	    --kit $(KIT) --corner $(CORNER) --out $(BUILD)/noise/$*.lib
	touch $@

noise: $(foreach cell,$(CELLS),$(BUILD)/noise/$(cell).view)
	$(OVM) noise-view --merge $(NOISE_VIEW) $(foreach cell,$(CELLS),$(BUILD)/noise/$(cell).lib)

# Playback of every table of a cell's noise view against direct bisection. A miss leaves the
# record CELL.playback.json behind, and `noise-lib` leaves the cell out and lists it.
PLAYBACK = $(OVM) playback --kit $(KIT) --corner $(CORNER) --build $(BUILD) --kit-lib $(KITLIB)
$(BUILD)/noise/%.played: $(BUILD)/noise/%.view
	rm -f $(BUILD)/noise/$*.playback.json
	if [ -f $(BUILD)/noise/$*.lib ]; then \
	    $(PLAYBACK) --view $(BUILD)/noise/$*.lib --json $(BUILD)/noise/$*.playback.json \
	        > $(BUILD)/noise/$*.playback.txt || echo "$*: playback missed, see $(BUILD)/noise/$*.playback.txt"; \
	fi
	touch $@

# The CI sample rebuilds nand2_1 A's two glitch tables from ngspice, and signoff's [[rebuilt]]
# compares the file with the committed one. The noise views of nand2_1 and of the multi-state pin
# are written from the committed glitch files with this run's transfer figures and played back,
# an accuracy gate. The committed nand2_1 file holds the same A tables as the sample's file
# (tests/test_noise_lib.py). Each target makes what it reads, so that a fault's build and command
# run on a fresh checkout too; prerequisites that are built once are order-only, so that a fault's
# copy of the build is used as it stands.
NAND = sky130_fd_sc_hd__nand2_1
MULTI = sky130_fd_sc_hd__fa_1
SAMPLE_GLITCH = $(BUILD)/noise/sample/$(NAND).json
noise-sample: glitch-sample noise-sample-playback

glitch-sample: $(SAMPLE_GLITCH)

$(SAMPLE_GLITCH): | $(BUILD)/noise/$(NAND).done $(BUILD)/fo4.json
	$(OVM) glitch --kit $(KIT) --corner $(CORNER) --cell $(NAND) --kit-lib $(KITLIB) --build $(BUILD) --arc A:Y \
	    --out $@

noise-sample-view: | $(BUILD)/cells/$(NAND).done $(BUILD)/noise/$(NAND).done $(BUILD)/noise/$(MULTI).done
	$(OVM) noise-view --timing $(BUILD)/cells/$(NAND).lib --glitch $(LIBDIR)/noise/glitch/$(NAND).json \
	    --transfer $(BUILD)/noise/$(NAND).json --kit $(KIT) --corner $(CORNER) --out $(BUILD)/noise/$(NAND).lib
	$(OVM) noise-view --timing $(LIBDIR)/cells/$(MULTI).lib --glitch $(LIBDIR)/noise/sample/$(MULTI).json \
	    --transfer $(BUILD)/noise/$(MULTI).json --kit $(KIT) --corner $(CORNER) --out $(BUILD)/noise/$(MULTI).lib

noise-sample-playback: noise-sample-view | $(KITLIB) $(BUILD)/fo4.json
	$(PLAYBACK) --view $(BUILD)/noise/$(NAND).lib $(BUILD)/noise/$(MULTI).lib --json $(BUILD)/noise/sample.playback.json

lib: views
	mkdir -p $(LIBDIR)/cells
	rm -f $(LIBDIR)/cells/*.lib
	cp $(VIEW) $(BUILD)/fo4.json $(LIBDIR)/
	cp $(BUILD)/cells/*.lib $(LIBDIR)/cells/

# Copies the noise view and glitch tables of each cell of CELLS whose playback passed into
# lib/KIT/CORNER/noise/, lists the others, and merges every committed cell view of the kit's cells.
noise-lib: $(foreach cell,$(CELLS),$(BUILD)/noise/$(cell).played)
	mkdir -p $(LIBDIR)/noise
	$(OVM) noise-view --played --merge $(BUILD)/noise/played.lib \
	    $(foreach cell,$(CELLS),$(BUILD)/noise/$(cell).lib) --copy $(LIBDIR)/noise
	$(OVM) noise-view --merge $(LIBDIR)/$(KIT)_ovmargin_$(CORNER)_noise.lib \
	    $(foreach cell,$(CELLS_$(KIT)),$(LIBDIR)/noise/$(cell).lib)

test:
	$(PYTHON) -m pytest -q

# The cache and run folders go too, so that every deck of the sample is simulated and counted.
sample:
	rm -rf build/sky130hd/tt_025C_0v40 build/ihp-sg13g2/tt_025C_1v20 build/asap7/tt_025C_0v40 \
	    $(foreach kit,$(SAMPLE_KITS),build/$(kit)/cache build/$(kit)/run)
	$(PYTHON) -m ovmargin.budget $(foreach kit,$(SAMPLE_KITS),--kit build/$(kit) $(SAMPLE_COUNTS_$(kit))) -- \
	    taskset -c $(SAMPLE_CORES) sh -c '$(SAMPLE_STEPS)'

# PATHS
# CI times the worst path of c17 at 0.4 V on each kit, an accuracy gate, and runs the coupled
# glitches of designs/paths.toml on sky130, another; each kit's counts are decks, then points.
PATH_CORNER = tt_025C_0v40
PATH_KITS = sky130hd ihp-sg13g2 asap7
TIMED_DESIGN = designs/c17.v
PATH_CASES = designs/paths.toml
PATH_RECORDS = build/paths/records
PATH_COUNTS_sky130hd = 7 160
PATH_COUNTS_ihp-sg13g2 = 3 3
PATH_COUNTS_asap7 = 3 3
PATH_STEPS = $(foreach kit,$(PATH_KITS),$(OVM) timed-path --kit $(kit) --corner $(PATH_CORNER) \
    --design $(TIMED_DESIGN) --build build --json $(PATH_RECORDS)/timed_$(kit)_$(PATH_CORNER)_c17.json &&) \
    $(OVM) path-glitch --cases $(PATH_CASES) --build build --json $(PATH_RECORDS)/glitch.json

paths-check:
	$(PYTHON) -m ovmargin.budget $(foreach kit,$(PATH_KITS),--kit build/$(kit) $(PATH_COUNTS_$(kit))) -- \
	    taskset -c $(SAMPLE_CORES) sh -c '$(PATH_STEPS)'

# A user's run: both designs at 0.4 V and at each kit's nominal corner, the glitch cases, and
# the tables of doc/paths.md. A path past 10% still writes its record, and the report shows it.
NOMINAL_sky130hd = tt_025C_1v80
NOMINAL_ihp-sg13g2 = tt_025C_1v20
NOMINAL_asap7 = tt_025C_0v70
PATH_DESIGNS = c17 chain
PATH_DATE = $(shell date +%Y-%m-%d)
PATH_RUNS = $(foreach kit,$(PATH_KITS),$(foreach corner,$(PATH_CORNER) $(NOMINAL_$(kit)),$(foreach design,$(PATH_DESIGNS),$(kit):$(corner):$(design))))
paths:
	rm -rf $(PATH_RECORDS)
	mkdir -p $(PATH_RECORDS)
	$(foreach run,$(PATH_RUNS),$(OVM) timed-path --kit $(word 1,$(subst :, ,$(run))) \
	    --corner $(word 2,$(subst :, ,$(run))) --design designs/$(word 3,$(subst :, ,$(run))).v --build build \
	    --json $(PATH_RECORDS)/timed_$(subst :,_,$(run)).json || true;)
	$(OVM) path-glitch --cases $(PATH_CASES) --build build --json $(PATH_RECORDS)/glitch.json
	$(OVM) path-report --out doc/paths.md --date $(PATH_DATE) \
	    $(foreach run,$(PATH_RUNS),--timed "$(PATH_RECORDS)/timed_$(subst :,_,$(run)).json=make paths") \
	    --glitch "$(PATH_RECORDS)/glitch.json=make paths"

check: sample paths-check
	signoff run signoff/sky130hd.toml
	signoff run signoff/ihp-sg13g2.toml
	signoff run signoff/asap7.toml

ci: test check
	@echo "signoff/pending, what is not met or not built yet:"
	@cat signoff/pending

# Every Liberty file of the three kits parsed, written and parsed again, into doc/liberty_round_trip.md
roundtrip:
	$(PYTHON) tools/roundtrip_all.py --jobs 2

clean:
	rm -rf build
