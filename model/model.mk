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

dr9_dead_zone: build
	signoff sim -j 1 signoff/gostherm.toml model_trim --corner tt --samples 0 --out $(MODEL_RUNS)/dr9_parameters
	$(PYTHON) model/dead_zone.py $(MODEL_RUNS)/dr9_parameters/spec/model_trim/tt/model_params.txt \
	  --gain $(DEAD_ZONE_GAIN) --folder $(MODEL_RUNS)/dr9_dead_zone | tee $(MODEL_RUNS)/dr9_dead_zone.log

# The offset of each chop state is set to the 3 sigma sample's, chopped and with chop held low
dr13_chop: build
	@for held in 0 1; do \
	  signoff sim -j 1 signoff/gostherm.toml model_trim --corner fast_hot --samples 0 \
	    --at offset_fast_chop0=-$(OFFSET_3SIGMA) --at offset_fast_chop1=$(OFFSET_3SIGMA) \
	    --at offset_lowpower_chop0=-$(OFFSET_3SIGMA) --at offset_lowpower_chop1=$(OFFSET_3SIGMA) \
	    --at chop_hold_low=$$held --out $(MODEL_RUNS)/dr13_chop_held_$$held || exit 1; \
	done

# The planted mirror-chopper fault, applied to a copy, moves the offsets that model_trim reads
fault_model_figure: build
	rm -rf $(MODEL_RUNS)/fault_copy && mkdir -p $(MODEL_RUNS)
	rsync -a --exclude build/runs --exclude build/design_runs ./ $(MODEL_RUNS)/fault_copy/
	cd $(MODEL_RUNS)/fault_copy && git apply tests/faults/opamp_mirror_chopper.patch && $(MAKE) netlists layout && \
	  signoff sim -j 1 signoff/gostherm.toml model_trim --corner tt --samples 0 --out build/runs/fault_trim
