# OP-AMP SIZING
# The parameters and sizes under sizing/ are generated. The build makes them
# afresh under build/sizing, and the tests compare the two and hold the sizes
# in xschem/opamp.sch to them. sizing-update copies a new result over the
# committed files, and the op-amp schematic must then be edited in xschem to
# match.
.PHONY: sizing sizing-update

sizing: build/sizing/opamp_sizes.json

build/sizing/device_params.json: sizing/characterise.py sizing/characterise.sp $(VENV)/installed
	@mkdir -p build/sizing
	OPENBLAS_NUM_THREADS=1 $(PYTHON) sizing/characterise.py --work build/sizing --output $@

build/sizing/opamp_sizes.json: sizing/size_opamp.py sizing/gp.py build/sizing/device_params.json
	OPENBLAS_NUM_THREADS=1 $(PYTHON) sizing/size_opamp.py --params build/sizing/device_params.json --output $@

sizing-update: build/sizing/opamp_sizes.json
	cp build/sizing/device_params.json build/sizing/opamp_sizes.json sizing/
