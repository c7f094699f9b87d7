# Cirfet flow: each step reads the repository and what the step before it wrote under build/.

export PDK := ihp-sg13g2
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := lna_unit lna_dummy lna_tie lna_unit_strap
LEAF_SOURCES := cells/build.tcl cells/draw.tcl cirfet/layout/tiler.tcl cirfet/layout/pair.tcl cirfet/layout/core.tcl build/leaf_sizes.txt cells/extblock.py $(LEAVES:%=cells/%.tcl)

# The design that make builds, in a folder of its own under build/; the proof
# design by default, and make DESIGN=designs/other.tcl for another. Its
# signoff configuration is signoff/NAME.toml, the proof design's signoff/lna.toml.
PROOF := designs/wlan5g_lna.tcl
SECOND := designs/n79_lna.tcl
DESIGN ?= $(PROOF)
NAME := $(basename $(notdir $(DESIGN)))
OUT := build/$(NAME)
CONFIG := $(if $(filter $(PROOF),$(DESIGN)),signoff/lna.toml,signoff/$(NAME).toml)
SPECIFICATION := $(shell sed -n 's/^specification *//p' $(DESIGN))

# the pair fixtures whose wiring the sizer reads, as cirfet/layout/pair.tcl lists them
FIXTURES := $(shell echo 'source cirfet/layout/pair.tcl; puts [lmap f [::cirfet::pair::fixture_list] {lindex $$f 0}]' | tclsh)

.PHONY: all leaf leaf-pex tables charts size mixer layout retile layout-pex test check-tables check-prediction check-guard-ring check-invariants check-mixer check-design second check clean

NPROC := $(shell nproc)
CORNERS := tt ss ff sf fs
TEMPS := 0 27 85
POINTS := $(foreach c,$(CORNERS),$(foreach t,$(TEMPS),$(c)_$(t)))
# The pMOS tables at the mixer's corners and the nominal tt 27 C are the
# ones that the mixer reads; make tables adds the others, for the charts of
# a user and the crossings, and nothing in make check reads them.
MIXER_POINTS := tt_27 $(shell sed -n 's/^corners *//p' designs/wlan5g_mixer.tcl | tr -d '{}' | \
    awk '{for (i = 1; i < NF; i += 2) printf "%s_%s ", $$i, $$(i + 1)}')
READ_TABLES := $(POINTS:%=build/tables/%.tsv) $(POINTS:%=build/tables/bare/%.tsv) $(MIXER_POINTS:%=build/tables/pmos/%.tsv)
TABLES := $(READ_TABLES) $(POINTS:%=build/tables/pmos/%.tsv)
CHARACTERISE := bin/cirfet cirfet/unit/characterise.tcl cirfet/common/ngspice.tcl

all: leaf leaf-pex build/tables/made charts size mixer layout

# leaf cells and their test array
leaf: build/gds/lna_leaf_array.gds

# The input fixture takes the sizer's Cc and Rb, so the leaf cells depend on
# those two values alone: the file is replaced only when they change, and a
# change elsewhere in the sizer (a planted fault's) leaves the leaf cells,
# their extraction and the tables as built.
build/leaf_sizes.txt: cirfet/lna/sizer.tcl
	mkdir -p build
	echo 'lappend auto_path cirfet; package require cirfet::sizer; puts "cc_side $$::cirfet::sizer::cc_side rb $$::cirfet::sizer::rb"' | tclsh > $@.new
	if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

build/gds/lna_leaf_array.gds: $(LEAF_SOURCES)
	mkdir -p build && $(MAGIC) cells/build.tcl > build/leaf.log 2>&1 || { cat build/leaf.log; exit 1; }
	grep '^magic drc' build/leaf.log
	$(PYTHON_EXE) cells/extblock.py build/gds/lna_input.gds

# The unit has no tie of its own, so it is extracted alone, in the fixture
# that drives both gate bars, and signed off inside the array.
leaf-pex: build/extracted/lna_unit_strap.spice build/extracted/lna_leaf_array4.spice build/extracted/lna_input.spice \
    build/extracted/lna_output.spice \
    $(FIXTURES:%=build/extracted/%.spice)

build/extracted/lna_unit_strap.spice: build/gds/lna_leaf_array.gds cells/lna_unit.spice cells/lna_unit_strap.spice
	signoff extract -D leaf=lna_unit_strap -D leaf_joined=S signoff/lna.toml lna_unit_strap

# the two arrays whose difference gives the gate wiring per unit
build/extracted/lna_leaf_array4.spice: build/gds/lna_leaf_array.gds cells/lna_leaf_array.spice cells/lna_leaf_array4.spice
	signoff extract signoff/lna.toml lna_leaf_array
	signoff extract -D leaf=lna_leaf_array4 signoff/lna.toml lna_leaf_array4

# what Cc, Rb and the gate strap add at the input, for the sizer
build/extracted/lna_input.spice: build/gds/lna_leaf_array.gds cells/lna_input.spice
	signoff extract -D leaf=lna_input signoff/lna.toml lna_input

build/extracted/lna_output.spice: build/gds/lna_leaf_array.gds cells/lna_output.spice
	signoff extract -D leaf=lna_output signoff/lna.toml lna_output

# The pair fixtures: their schematics from the netlister, each drawn by a
# Magic run of its own from the built leaf cells, then each extracted. The
# largest take the longest, so side by side they end sooner.
build/fixtures/made: bin/cirfet cirfet/lna/netlist.tcl cirfet/layout/pair.tcl
	bin/cirfet fixtures
	touch $@

FIXTURE_SOURCES := cells/fixture.tcl cells/draw.tcl cirfet/layout/tiler.tcl cirfet/layout/pair.tcl

build/gds/lna_pair_%.gds: $(FIXTURE_SOURCES) build/gds/lna_leaf_array.gds
	mkdir -p build/fixtures
	CIRFET_FIXTURE=lna_pair_$* $(MAGIC) cells/fixture.tcl > build/fixtures/lna_pair_$*.log 2>&1 || { cat build/fixtures/lna_pair_$*.log; exit 1; }
	grep '^magic drc' build/fixtures/lna_pair_$*.log

build/extracted/lna_pair_%.spice: build/gds/lna_pair_%.gds build/fixtures/made
	signoff extract -D leaf=lna_pair_$* -D leaf_schematic=build/fixtures/lna_pair_$*.spice signoff/lna.toml lna_pair_$*

# One ngspice deck for each corner, temperature and device, one per core.
# Under a make that already runs side by side, the decks share its jobs.
tables: build/tables/made
	$(MAKE) $(if $(findstring -j,$(MAKEFLAGS)),,-j$(NPROC)) $(TABLES)

build/tables/made: build/extracted/lna_unit_strap.spice $(CHARACTERISE)
	$(MAKE) $(if $(findstring -j,$(MAKEFLAGS)),,-j$(NPROC)) $(READ_TABLES)
	touch $@

build/tables/%.tsv: build/extracted/lna_unit_strap.spice $(CHARACTERISE)
	bin/cirfet characterise $(word 1,$(subst _, ,$*)) $(word 2,$(subst _, ,$*)) extracted

build/tables/bare/%.tsv: $(CHARACTERISE)
	bin/cirfet characterise $(word 1,$(subst _, ,$*)) $(word 2,$(subst _, ,$*)) bare

# the bare pMOS of the mixer's bleed sources, in its own sense and without a cascode table
build/tables/pmos/%.tsv: $(CHARACTERISE)
	bin/cirfet characterise $(word 1,$(subst _, ,$*)) $(word 2,$(subst _, ,$*)) pmos

# the sized LNA: values, netlist, bench models and prediction, from the
# tables, the gate wiring of both leaf arrays and the two-tone bench's
# tone power
SIZER := bin/cirfet $(foreach module,sizer sizer_rows sizer_search sizer_outputs lna intercept netlist,cirfet/lna/$(module).tcl) \
    $(foreach module,tables wiring yparam,cirfet/unit/$(module).tcl) \
    $(foreach module,passives design limits complex,cirfet/common/$(module).tcl) \
    $(DESIGN) $(SPECIFICATION) benches/twotone.sp
SIZE_INPUTS := build/extracted/lna_leaf_array4.spice build/extracted/lna_input.spice \
    build/extracted/lna_output.spice $(FIXTURES:%=build/extracted/%.spice) build/tables/made
size: $(OUT)/sizing.tcl

$(OUT)/sizing.tcl: $(SIZER) $(SIZE_INPUTS)
	bin/cirfet size $(DESIGN)

$(OUT)/lna.sp $(OUT)/bench.sp: $(OUT)/sizing.tcl ;

# the sized mixer, at schematic level in this release
MIXER := bin/cirfet cirfet/mixer/mixer.tcl \
    $(foreach module,lna intercept sizer sizer_rows sizer_search sizer_outputs netlist,cirfet/lna/$(module).tcl) \
    cirfet/unit/tables.tcl $(foreach module,design limits,cirfet/common/$(module).tcl) \
    designs/wlan5g_mixer.tcl signoff/mixer.limits.toml
mixer: build/mixer/sizing.tcl

build/mixer/sizing.tcl: $(MIXER) build/tables/made
	bin/cirfet size designs/wlan5g_mixer.tcl

# the core's layout, tiled in Magic from the leaf cells and the sizing
TILER := cells/tile.tcl cells/draw.tcl cirfet/layout/tiler.tcl cirfet/layout/pair.tcl cirfet/layout/core.tcl
layout: $(OUT)/gds/lna_core.gds $(OUT)/lef/lna_core.lef

$(OUT)/lef/lna_core.lef: $(OUT)/gds/lna_core.gds

# Magic writes no EXTBlock over Rb, so it is added to the GDS afterwards.
# cells/tile.tcl reads the design's folder from CIRFET_OUT.
define tile
	mkdir -p $(OUT)
	CIRFET_OUT=$(OUT) $(MAGIC) cells/tile.tcl > $(OUT)/tile.log 2>&1 || { cat $(OUT)/tile.log; exit 1; }
	grep '^magic drc' $(OUT)/tile.log
	$(PYTHON_EXE) cells/extblock.py $(OUT)/gds/lna_core.gds
endef

$(OUT)/gds/lna_core.gds: $(TILER) cells/extblock.py build/gds/lna_leaf_array.gds $(OUT)/sizing.tcl
	$(tile)

# lna_pair and lna_core tiled again from the built leaf cells, pair
# fixtures and sizing, and nothing else remade: the build of the layout
# faults, whose patch to the tiler must not reach the fixtures that the
# sizer reads
retile:
	test -f $(OUT)/sizing.tcl -a -f build/mag/lna_unit.mag || { echo "retile: build the layout first"; exit 1; }
	$(tile)

$(OUT)/gds/lna_pair.gds: $(OUT)/gds/lna_core.gds

# signoff extract writes build/extracted/CELL.spice for every design, so
# each is moved into the design's folder at once
layout-pex: $(OUT)/extracted/lna_pair.spice $(OUT)/extracted/lna_core.spice

$(OUT)/extracted/%.spice: $(OUT)/gds/%.gds $(OUT)/lna.sp
	signoff extract $(CONFIG) $*
	mkdir -p $(OUT)/extracted && mv build/extracted/$*.spice $@

# fT and Cgd/Cgg against gm/ID, bare and extracted, per corner at 27 C
charts: build/tables/made
	bin/cirfet charts

# the tests read the tables, the sizing and the extracted core
test: all layout-pex
	tclsh tests/all.tcl

# one point of each table against a second simulation
check-tables: build/tables/made
	bin/cirfet check tables > build/check-tables.txt || { cat build/check-tables.txt; exit 1; }
	grep -c pass build/check-tables.txt

# the sized LNA against its own ngspice runs, on the schematic and on the
# extracted core
check-prediction: size layout-pex
	for form in schematic extracted; do \
	    bin/cirfet check prediction $$form $(DESIGN) > $(OUT)/check-prediction-$$form.txt || { cat $(OUT)/check-prediction-$$form.txt; exit 1; }; \
	    grep -A10 '^worst difference' $(OUT)/check-prediction-$$form.txt; \
	done

# the ptap guard ring of the leaf array and of the design's pair and core,
# on their built GDS
check-guard-ring: build/gds/lna_leaf_array.gds $(OUT)/gds/lna_pair.gds $(OUT)/gds/lna_core.gds
	status=0; for gds in $^; do bin/cirfet check guard-ring $$(basename $$gds .gds) $$gds || status=1; done; exit $$status

# the bench figures of the extracted core against the sizer's invariants,
# which exist only once signoff has run the benches
check-invariants:
	bin/cirfet check invariants $(DESIGN) $(CONFIG)
	bin/cirfet check accuracy $(DESIGN) $(CONFIG)

# the mixer's bleed ratio and margins at every corner, read likewise
check-mixer:
	bin/cirfet check mixer

# a design other than the proof: sized, tiled, extracted and held by its
# own signoff configuration, after the leaf cells and tables
check-design: size layout layout-pex check-prediction check-guard-ring
	signoff run $(CONFIG)
	$(MAKE) DESIGN=$(DESIGN) check-invariants

# The second design's build and its checks before sign-off, in a make of
# its own once what every design reads is made. signoff extract writes
# every design's pair and core to one path, so the proof design's come
# first.
second: $(SIZE_INPUTS) $(OUT)/extracted/lna_pair.spice $(OUT)/extracted/lna_core.spice
	$(MAKE) DESIGN=$(SECOND) size layout layout-pex check-prediction check-guard-ring

# Everything before sign-off runs side by side on every core, and each
# signoff run takes every core itself, so the runs follow one another.
check:
	$(MAKE) -j$(NPROC) all test check-tables check-prediction check-guard-ring second
	signoff run signoff/lna.toml
	$(MAKE) check-invariants
	signoff run signoff/mixer.toml
	$(MAKE) check-mixer
	signoff run signoff/$(basename $(notdir $(SECOND))).toml
	$(MAKE) DESIGN=$(SECOND) check-invariants

clean:
	rm -rf build
