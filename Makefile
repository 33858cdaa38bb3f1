# ----------------------------------------------------------------------
# Makefile: daily targets of arete-vco
# ----------------------------------------------------------------------
# CORNER is one of the locked corners: tt, ss_1v62_100, ss_1v62_m20,
# ff_1v98_m20, ff_1v62_100 (make size also takes CORNER=all).
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: test test-sizer test-model signoff size kvco cv headroom tank blocks buffer geometry lock clean layout pex pexcheck rewrite layout-png model plots pnoise turnon

# The README's test command (and CI's): the sizer's tests, the drawn core
# built from its script and extracted, then the sign-off of every
# configuration in signoff/, then the list of what is still open.
test: test-sizer test-model pex signoff

test-sizer:
	tclsh tests/run.tcl

# The model's self-checking Icarus bench, and its planted cases.
test-model:
	tests/model.sh

signoff:
	@status=0; \
	for c in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || status=1; \
	done; \
	echo "== signoff/pending: what is not met or not built yet"; \
	grep -v '^\s*$$' signoff/pending; \
	exit $$status

# EB-PSO sizing of the varactor array; rewrites only the marked lines of
# spice/vco_varactor_array.spice.
size:
	tclsh sizer/size.tcl $(CORNER)

# Where each unit of the written array turns on against VCTRL at every
# corner, by the sizer's law (tables of make cv, the tank's swing).
turnon:
	tclsh sizer/turnon.tcl

# The sized section written again with the same sizes under today's
# settings (a drawing rule changed), no search.
rewrite:
	tclsh sizer/rewrite.tcl

# The model at CORNER on the extracted core (needs make pex): the fit and
# check of the model bench (runs/model/CORNER.txt, transistors against
# model), the parameter file for the PLL designer (model/params/), and the
# model's 8 codes x 13 points linearity table (runs/model/table_CORNER.txt).
model:
	mkdir -p build/model
	model/run.sh $(CORNER) build/model/$(CORNER) > build/model/$(CORNER).out
	grep -v '^f_' build/model/$(CORNER).out
	mkdir -p model/params runs/model
	cp build/model/$(CORNER)/vco_$(CORNER).params model/params/
	{ echo "# make model CORNER=$(CORNER): the model bench outside sign-off (model/run.sh)"; \
	  grep -v '^f_' build/model/$(CORNER).out; cat build/model/$(CORNER)/fit.log; } > runs/model/$(CORNER).txt
	tclsh model/table.tcl model/params/vco_$(CORNER).params build/model/$(CORNER) > runs/model/table_$(CORNER).txt

# The full sweep: 8 codes x 13 control points, frequency and KVCO, on
# the extracted core; JOBS workers (whole codes, one ngspice run each).
JOBS ?= $(shell nproc)
kvco: pex
	sim/kvco_sweep.sh $(CORNER) $(JOBS)

# R1: unit varactor C-V at the five corners, pfet_01v8 and pfet_01v8_lvt.
cv:
	sim/cv.sh

# R2: tail V_DS and current, pair gm and loop gain at the balanced point.
headroom:
	sim/headroom.sh

# R3, R6: the array's C and loss against VCTRL, the bank's C and Q per
# code, the bank switches' voltages, at one corner (build/blocks/).
blocks:
	for d in cv_array bandbank_ac bandbank_dc; do \
	  sim/cv.sh run $$d $(CORNER) build/blocks || exit 1; done

# The clock buffer alone at the five corners: duty, levels, current,
# then its bias start-up (build/buffer/).
buffer:
	sim/buffer_check.sh -o build/buffer tt ss_1v62_100 ss_1v62_m20 ff_1v98_m20 ff_1v62_100
	sim/buffer_check.sh -o build/buffer --start tt ss_1v62_100 ss_1v62_m20 ff_1v98_m20 ff_1v62_100

# The lvt unit's threshold against channel length and finger width, and
# the lowest unit's step ratio against finger count (recorded in
# runs/cv/vth_geometry.txt and runs/cv/fingers.txt).
GEO_CORNERS = tt ss_1v62_100 ss_1v62_m20 ff_1v98_m20 ff_1v62_100
geometry:
	for c in $(GEO_CORNERS); do \
	  echo "## $$c"; sim/run_deck.sh $$c sim/vth_geometry.sp build/vthg/$$c || exit 1; done
	for n in 2 10 20; do for c in $(GEO_CORNERS); do \
	  sim/cv.sh $$c 01v8_lvt build/cvf$$n vctrl $$n || exit 1; done; done
	tclsh sim/cv_fingers.tcl build/cvf2 2 build/cvf10 10 build/cvf20 20

# The drawn core: GDS from layout/vco_core.tcl (the kit's generators),
# then the project's extraction (layout/pex.tcl: the drawn devices with the
# schematic's fingering, Magic's wiring capacitance), which sign-off
# simulates. Neither is committed.
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_SCH = spice/vco_core.spice spice/vco_gm.spice spice/vco_tail.spice \
	spice/vco_enable.spice spice/vco_varactor_array.spice spice/vco_band_bank.spice

layout: build/layout/vco_core.gds

build/layout/vco_core.gds: layout/vco_core.tcl layout/part_active.tcl layout/part_passive.tcl $(CORE_SCH)
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/vco_core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

pex: build/pex/vco_core.spice

build/pex/vco_core.spice: build/layout/vco_core.gds layout/extract.tcl layout/pex.tcl
	mkdir -p build/pex
	cd build/pex && rm -f *.ext && $(MAGIC) ../../layout/extract.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	test -s build/pex/vco_core_magic.spice || { tail -20 build/pex/magic.log; exit 1; }
	tclsh layout/pex.tcl build/pex/vco_core_magic.spice $@ $(CORE_SCH)

# The datasheet's tuning and KVCO plots from the model's records (committed).
plots:
	python3 docs/plots.py

# The layout picture of the README and the datasheet (committed).
layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/vco_core.gds docs/layout.png

# P3: the core bench at tt on the project's extraction, on the same with
# the MIM plate overlap kept (Magic's capacitors untouched), and on Magic's
# own (every finger a device: a scratch copy of signoff/vco_core.toml
# without its extracted key); one settled reading each; runs/pex/ keeps
# the record.
pexcheck: pex
	mkdir -p build/pexcheck
	tclsh layout/pex.tcl -keepmim build/pex/vco_core_magic.spice build/pexcheck/vco_core_keepmim.spice $(CORE_SCH)
	grep -v '^extracted' signoff/vco_core.toml > build/pexcheck/vco_core.toml
	sed 's#^extracted = .*#extracted = "build/pexcheck/vco_core_keepmim.spice"#' signoff/vco_core.toml \
	  > build/pexcheck/vco_core_keepmim.toml
	( /usr/bin/time -f 'project extraction: %U s user, %e s wall' \
	    signoff sim signoff/vco_core.toml core --corner tt --out build/pexcheck/own ; \
	  /usr/bin/time -f 'project extraction, MIM overlap kept: %U s user, %e s wall' \
	    signoff sim build/pexcheck/vco_core_keepmim.toml core --corner tt --out build/pexcheck/keepmim ; \
	  /usr/bin/time -f 'Magic extraction: %U s user, %e s wall' \
	    signoff sim build/pexcheck/vco_core.toml core --corner tt --out build/pexcheck/magic ) \
	  2>&1 | grep -v '^$$' | tee build/pexcheck/compare.txt

lock:
	signoff lock

clean:
	rm -rf build

# Three settled readings of the whole VCO on the extracted core, code 3 at
# VCTRL 0.3 / 0.9 / 1.5 V: the frequency and tank swing from which
# sizer/settings.tcl takes each corner's C_fix and A (runs/tank/).
tank: pex
	sim/run_deck.sh -x build/pex/vco_core.spice $(CORNER) sim/tank_point.sp build/tank/$(CORNER)

# The phase-noise estimate at one corner (the pnoise bench outside
# sign-off): Leeson's tank term and the FM terms, on the extracted core.
pnoise: pex
	benches/pnoise.sh $(CORNER) build/pnoise/$(CORNER)
