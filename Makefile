# arete-vco: daily targets. CORNER is one of the locked corners:
# tt, ss_1v62_100, ss_1v62_m20, ff_1v98_m20 (make size also takes CORNER=all).
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: test test-sizer signoff size kvco cv headroom tank lock clean

# The README's test command (and CI's): the sizer's tests, then the sign-off
# of every configuration in signoff/, then the list of what is still open.
test: test-sizer signoff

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

# The full sweep: 8 codes x 13 control points, frequency and KVCO.
kvco:
	sim/kvco_sweep.sh $(CORNER)

# R1: unit varactor C-V at the four corners, pfet_01v8 and pfet_01v8_lvt.
cv:
	sim/cv.sh

# R2: tail V_DS and current, pair gm and loop gain at the balanced point.
headroom:
	sim/headroom.sh

lock:
	signoff lock

clean:
	rm -rf build

# Three settled transients of the whole VCO at code 3, VCTRL 0.3 / 0.9 /
# 1.5 V: the frequency and tank swing from which sizer/settings.tcl takes
# each corner's C_fix and A (recorded in runs/tank/).
tank:
	sim/run_deck.sh $(CORNER) sim/tank_point.sp build/tank/$(CORNER)
