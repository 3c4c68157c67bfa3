# FLOW
# The stock OpenROAD flow on the conversion control, in build/flow
FLOW_RESULTS := build/flow/results/ihp-sg13g2/conversion_control/base

.PHONY: flow

flow:
	$(PYTHON) flow/run_flow.py

$(FLOW_RESULTS)/6_final.gds:
	$(PYTHON) flow/run_flow.py

# The gate netlist of the reset test comes with the synthesis JSON
build/logic/conversion_control_gates.v: build/logic/conversion_control_gates.json

# The committed picture of the routed block comes from here
layout/conversion_control.png: $(FLOW_RESULTS)/6_final.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@ 600 600
