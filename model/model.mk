# MODEL DESIGN RUNS
# Runs of the design review on the real-number model, outside CI. Each keeps its own folder under
# build/design_runs/model, and the results are recorded in the design-run note.
MODEL_RUNS := build/design_runs/model
# Lowest DC gain of the op-amp over the corners, 82.9 dB (opamp_ac, extracted)
DEAD_ZONE_GAIN := 13964
# The sample nearest 3 sigma of offset among the 30 of leakage_drift at fast_hot
OFFSET_3SIGMA := 3.77e-3

.PHONY: model_runs dr8_ratio dr9_dead_zone dr13_chop fault_model_figure

model_runs: dr8_ratio dr9_dead_zone dr13_chop fault_model_figure

# alpha at the built 14 units of C_ptat over 2 of C_vbe, and one unit either side
dr8_ratio: build
	@for units in 13 14 15; do \
	  signoff sim -j 1 signoff/gostherm.toml model_trim --corner tt --samples 0 --at c_ptat=$$units \
	    --out $(MODEL_RUNS)/dr8_c_ptat_$$units || exit 1; \
	done

# The lowest corner gain beside 60 dB, where the dead zone is wide enough to see
dr9_dead_zone: build
	signoff sim -j 1 signoff/gostherm.toml model_trim --corner tt --samples 0 --out $(MODEL_RUNS)/dr9_parameters
	$(PYTHON) model/dead_zone.py $(MODEL_RUNS)/dr9_parameters/spec/model_trim/tt/model_params.txt \
	  --gain $(DEAD_ZONE_GAIN) --folder $(MODEL_RUNS)/dr9_dead_zone > $(MODEL_RUNS)/dr9_dead_zone.log
	$(PYTHON) model/dead_zone.py $(MODEL_RUNS)/dr9_parameters/spec/model_trim/tt/model_params.txt \
	  --gain 1000 --folder $(MODEL_RUNS)/dr9_dead_zone_60db > $(MODEL_RUNS)/dr9_dead_zone_60db.log

# A mismatch sample of model_trim at fast_hot, with the offset of each chop state set to the 3 sigma
# sample's, chopped and with chop held low, beside the sample as it is
DR13_PARAMS := $(MODEL_RUNS)/dr13_samples/spec/model_trim/fast_hot_sample_2/model_params.txt
OFFSETS_3SIGMA := --set offset_fast_chop0=-$(OFFSET_3SIGMA) --set offset_fast_chop1=$(OFFSET_3SIGMA) \
  --set offset_lowpower_chop0=-$(OFFSET_3SIGMA) --set offset_lowpower_chop1=$(OFFSET_3SIGMA)

dr13_chop: build
	signoff sim -j 1 signoff/gostherm.toml model_trim --corner fast_hot --samples 2 --out $(MODEL_RUNS)/dr13_samples
	$(PYTHON) model/trim_with.py $(DR13_PARAMS) --folder $(MODEL_RUNS)/dr13_sample > $(MODEL_RUNS)/dr13_sample.log
	@for held in 0 1; do \
	  $(PYTHON) model/trim_with.py $(DR13_PARAMS) $(OFFSETS_3SIGMA) --set chop_hold_low=$$held \
	    --folder $(MODEL_RUNS)/dr13_held_$$held > $(MODEL_RUNS)/dr13_held_$$held.log || exit 1; \
	done

# The planted mirror-chopper fault, applied to a copy, turns the sign of the op-amp gain that
# model_trim reads, which the bench refuses, and rails the offset at 125 C
fault_model_figure: build
	rm -rf $(MODEL_RUNS)/fault_copy && mkdir -p $(MODEL_RUNS)
	rsync -a --exclude build/runs --exclude build/design_runs ./ $(MODEL_RUNS)/fault_copy/
	cd $(MODEL_RUNS)/fault_copy && git apply tests/faults/opamp_mirror_chopper.patch && $(MAKE) netlists layout && \
	  signoff sim -j 1 signoff/gostherm.toml model_trim --corner tt --samples 0 --out build/runs/fault_trim
