# arete-vco: daily targets. CORNER is one of the locked corners:
# tt, ss_1v62_100, ss_1v62_m20, ff_1v98_m20 (make size also takes CORNER=all).
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: test test-sizer signoff size kvco cv headroom tank lock clean layout pex pexcheck rewrite layout-png pnoise

# The README's test command (and CI's): the sizer's tests, the drawn core
# built from its script and extracted, then the sign-off of every
# configuration in signoff/, then the list of what is still open.
test: test-sizer pex signoff

test-sizer:
	tclsh tests/run.tcl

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

# The sized section written again with the same sizes under today's
# settings (a drawing rule changed), no search.
rewrite:
	tclsh sizer/rewrite.tcl

# The full sweep: 8 codes x 13 control points, frequency and KVCO.
kvco:
	sim/kvco_sweep.sh $(CORNER)

# R1: unit varactor C-V at the four corners, pfet_01v8 and pfet_01v8_lvt.
cv:
	sim/cv.sh

# R2: tail V_DS and current, pair gm and loop gain at the balanced point.
headroom:
	sim/headroom.sh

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

# Three settled transients of the whole VCO at code 3, VCTRL 0.3 / 0.9 /
# 1.5 V: the frequency and tank swing from which sizer/settings.tcl takes
# each corner's C_fix and A (recorded in runs/tank/).
tank:
	sim/run_deck.sh $(CORNER) sim/tank_point.sp build/tank/$(CORNER)

# The phase-noise estimate at one corner (the pnoise bench outside
# sign-off): Leeson's tank term and the FM terms, on the extracted core.
pnoise: pex
	benches/pnoise.sh $(CORNER) build/pnoise/$(CORNER)
