export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
export PYTHONDONTWRITEBYTECODE := 1
JOBS ?= 4
RUN := python3 run.py --jobs $(JOBS)

.PHONY: all test run short plan floor map corners idle stage aid aidtrials both mismatch hand plot study clamp zero kit \
	return return1 return2 return3 two_stage prototype headroom compact combined joined \
	two_stage_mismatch loop_check split split_reference split_onefinger split_attempts split_mismatch \
	hand_split plot_split

all: test run study

test:
	python3 -m unittest test_figures test_probe test_run test_mismatch test_plot test_two_stage test_hand2 test_split test_deadzone_reference \
		test_hand_split

# the study of the first cut, at tt
run:
	$(RUN) first_study --table first_cut

short:
	$(RUN) first_cut_half first_cut final --table short

# the structure study, at tt and then at every corner and design case
study: plan floor map corners idle stage aid both mismatch hand

plan:
	$(RUN) plan --table plan

floor:
	$(RUN) plan_k0p01_m0p95 start floor --benches loop,nodes,hold,recovery,step,deadzone --table floor

map:
	$(RUN) map_k map_cz map_wp map_load --table map

corners:
	$(RUN) corner_rz corner_gain rppd candidates --corners all --benches loop,nodes,hold,step,cut,deadzone --table corners

idle:
	$(RUN) idle --corners all --benches hold,recovery --table idle

# the second gain stage of the first fallback, in four attempts
stage:
	$(RUN) fallback_stage --corners all --benches loop,nodes,hold,step,cut,deadzone --table fallback_stage

# 40 fixed-seed samples of the kit's mismatch models
mismatch:
	$(RUN) mismatch --corners tt,ss_hot,ff_cold --samples 40 --table mismatch

# the turn-off aid of the second fallback, with its points run without the aid
aid:
	$(RUN) fallback_aid fallback_aid_reference --corners all --benches loop,nodes,hold,step,cut,deadzone --table fallback_aid

aidtrials:
	$(RUN) fallback_aid_trials --corners tt,ss_hot,sf_hot,fs_cold,ff_cold_rwcs,compact_tt --benches loop,hold,step,deadzone --table fallback_aid_trials

# both fallbacks together
both:
	$(RUN) fallback_both --corners all --benches loop,nodes,hold,step,cut,deadzone --table fallback_both

# the two-stage preamp at the five corners and both design cases
BENCHES := --benches loop,hold,step,cut,deadzone,budget
TWO_STAGE := --corners all $(BENCHES)

two_stage: prototype kit headroom compact clamp return combined joined

# 40 fixed-seed samples of the kit's mismatch models on the two-stage preamp, holds without load and dead zones
SAMPLES := --corners tt,ss_hot,ff_cold --samples 40

two_stage_mismatch:
	$(RUN) two_stage_mismatch $(SAMPLES) --table two_stage_mismatch

# the moves under mismatch, one target an attempt at every condition and one for its mismatch samples
MOVES := gain_1 gain_2 gain_3 chop_1 balance_1 shared_1 shared_2 shared_3 copies_1 copies_2 ratio_1
SCREEN := --corners tt,ss_hot --samples 20
.PHONY: moves $(MOVES) $(MOVES:%=%_mismatch) $(MOVES:%=%_screen)

moves: $(MOVES)

$(MOVES): %:
	$(RUN) $* $(TWO_STAGE) --table $*

$(MOVES:%=%_mismatch): %_mismatch:
	$(RUN) $* $(SAMPLES) --table $*_mismatch

# a first look at an attempt under mismatch, 20 samples at tt and ss_hot
$(MOVES:%=%_screen): %_screen:
	$(RUN) $* $(SCREEN) --table $*_screen

# the prototype of the architecture, with ideal miller elements
prototype:
	$(RUN) two_stage_prototype $(TWO_STAGE) --table prototype

# wider line loads in the nmos-input half, and the second-pair tail as a copy of the first pair's current
headroom:
	$(RUN) two_stage_headroom two_stage_tail $(TWO_STAGE) --table headroom

# the miller elements of the prototype on the compact ladder
compact:
	$(RUN) compact_miller --corners compact_tt $(BENCHES) --table compact

# the miller elements over the held clamps with the headroom and tail changes
combined:
	$(RUN) combined_miller $(TWO_STAGE) --table combined

# the held clamps and the gate return together, one target an attempt
joined: joined_1 joined_2 joined_3

joined_%:
	$(RUN) joined_$* $(TWO_STAGE) --table joined_$*

# the gate return on the two-stage prototype, one target an attempt
return: return1 return2 return3

return1:
	$(RUN) return_1 $(TWO_STAGE) --table return_1

return2:
	$(RUN) return_2 $(TWO_STAGE) --table return_2

return3:
	$(RUN) return_3 $(TWO_STAGE) --table return_3

# hand estimates against the mismatch runs, and the factor of each side and level
hand:
	python3 hand.py k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 --level 0.1
	python3 hand.py k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 --level 3.2
	python3 hand.py k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05 --factors all

# the worst side against the least margin of every two-stage case run at every condition, drawn into doc/
plot:
	python3 plot.py two_stage_kit headroom clamp_1 clamp_2 clamp_3 return_1 return_2 return_3 combined joined_1 \
		joined_2 joined_3 $(MOVES)

# clamps held at the largest drain voltage and the shared reference, in three attempts, with the gate rest levels
clamp: clamp_1 clamp_2 clamp_3

clamp_%:
	$(RUN) clamp_$* $(TWO_STAGE) --table clamp_$*
	python3 rest.py clamp_$* --corners all --table clamp_$*

# the zero of each miller branch with the nulling resistor as rhigh, rppd and a triode device
zero:
	$(RUN) two_stage_kit --corners all --benches zero --table kit_zero
	python3 zero.py --table kit_zero

# the prototype with each of these resistors and cap_cmim, against its ideal elements
kit: zero
	$(RUN) prototype two_stage_kit --corners all --benches loop,hold,step,cut,deadzone --table two_stage_kit

.PHONY: raw hand_two_stage deadzone_reference crossing_check engine_check

# the chosen point, the chopped point at m = 0.8
CHOSEN := joined_ret2_wln3p5_cm0p4_rm600_kit1_m0p8_sp2_sn1p5_wleast0p3_rect0p75_chop1

# raw offset of the front end of each half between the choppers, 40 fixed-seed samples at tt
raw:
	python3 raw.py $(CHOSEN) --samples 40 --jobs $(JOBS)

# hand estimate of each side at 0.1 and 3.2 V against the 40 samples of make ratio_1_mismatch
hand_two_stage:
	python3 hand2.py $(CHOSEN) --level 0.1 --samples 40 --record ../../build/study/half_loop/tt/$(CHOSEN)/ratio_1_mismatch.json
	python3 hand2.py $(CHOSEN) --level 3.2 --samples 40 --record ../../build/study/half_loop/tt/$(CHOSEN)/ratio_1_mismatch.json

# the dead zone of the chosen point at the six conditions of the main ladder, the engine's side factors
deadzone_reference:
	$(RUN) $(CHOSEN) --corners corners,ff_cold_rwcs --benches deadzone --table deadzone_reference
	python3 deadzone_reference.py $(CHOSEN) ../../tables/deadzone.csv

# the crossing of the chosen point at its least margin on both ladders, which the engine's diode nodes must stay above
crossing_check:
	$(RUN) $(CHOSEN) --corners compact_tt,ff_cold_rwcs --benches loop --table crossing_check

# the preamp that the engine sizes for column_buffer on the chosen point's clamps, gate return and output stage:
# headroom and dead zone at the six conditions of the main ladder, and the raw offset of each half at tt
ENGINE := joined_ret2_wln2p64_cm0p4_rm600_kit1_m0p859_sp2_sn1p5_wleast0p3_rect0p75_wlp0p34_chop1_wcp0p3_wcn0p3_w2n6p52_w2p2p39_w1p31p8_w1n26p52

engine_check:
	$(RUN) engine_check --corners corners,ff_cold_rwcs --benches deadzone,budget --table engine_check
	python3 raw.py $(ENGINE) --samples 40 --jobs $(JOBS)

# the loop bench on the fb wire against the bench at out, on the chosen point with the input chopper drawn, at the six
# conditions of the main ladder
loop_check:
	$(RUN) loop_check --corners corners,ff_cold_rwcs --benches loop,fbloop --table loop_check

# the split output stage, one target a named case at every condition with every bench
SPLIT := split_1 split_2 split_3 split_4 split_5 split_6
SPLIT_BENCHES := --benches fbloop,hold,step,cut,deadzone,budget
.PHONY: $(SPLIT)

split: $(SPLIT)

$(SPLIT): %:
	$(RUN) $* --corners all $(SPLIT_BENCHES) --table $*

# the four points of the architecture's table without the input chopper, the loop bench alone
split_reference:
	$(RUN) split_reference --corners corners,ff_cold_rwcs --benches fbloop --table split_reference

# the same with the big stage in one finger instead of split fingers
split_onefinger:
	$(RUN) split_onefinger --corners corners,ff_cold_rwcs --benches fbloop --table split_onefinger

# step 2a part 6: three attempts at each miss of the split points (the margin, the holds, the settling), one target
# an attempt at every condition, with every bench and the loop bench at 30 nA, and the settling attempts with the
# benches that read the loop, the holds and the step
FULL_ATTEMPTS := margin_1 margin_2 margin_3 holds_1 holds_2 holds_3
SETTLING_ATTEMPTS := settling_1 settling_2 settling_3
SPLIT_ATTEMPTS := $(FULL_ATTEMPTS) $(SETTLING_ATTEMPTS)
.PHONY: $(SPLIT_ATTEMPTS)

split_attempts: $(SPLIT_ATTEMPTS)

$(FULL_ATTEMPTS): %:
	$(RUN) $* --corners all --benches fbloop,fbslow,hold,step,cut,deadzone,budget --table $*

$(SETTLING_ATTEMPTS): %:
	$(RUN) $* --corners all --benches fbloop,fbslow,hold,step,cut --table $*

# the chosen split point (holds_2) under mismatch: 40 fixed-seed samples at tt, ss_hot and ff_cold, and 20 at
# ff_cold_rwcs, where the table judges the margin, the settling and the ripple alone
split_mismatch:
	$(RUN) split_mismatch $(SAMPLES) --table split_mismatch
	$(RUN) split_mismatch --corners ff_cold_rwcs --samples 20 --benches fbloop,idle,step --table split_mismatch_rwcs

# the split family, the worst side against the least margin of every split point and attempt with a dead zone,
# drawn into doc/
plot_split:
	python3 plot.py $(SPLIT) $(FULL_ATTEMPTS) --out ../../doc/loop_structure_split.png

# the hand estimate of r_s at 3 sigma against the spread of the margin in those samples
hand_split:
	python3 hand_split.py split_mismatch --corner tt --record split_mismatch
	python3 hand_split.py split_mismatch --corner ss_hot --record split_mismatch
	python3 hand_split.py split_mismatch --corner ff_cold --record split_mismatch
