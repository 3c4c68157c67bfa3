# DATASHEET PLOTS
# Drawn from the signoff reports, so a whole signoff run on each configuration comes first. The
# plot names the run given in PLOT_RUN, by default the commit of this tree.
PLOT_REPORTS := build/signoff
PLOT_RUN ?= signoff run of commit $(shell git rev-parse --short HEAD)

.PHONY: plots model_plots core_plots

plots: model_plots core_plots

model_plots: python
	$(PYTHON) doc/plots.py trim --reports $(PLOT_REPORTS)/gostherm --run "$(PLOT_RUN)" --output doc/trim_error.png
	$(PYTHON) doc/plots.py code --reports $(PLOT_REPORTS)/gostherm --run "$(PLOT_RUN)" --output doc/code.png

core_plots: python
	$(PYTHON) doc/plots.py loop --reports $(PLOT_REPORTS)/core --run "$(PLOT_RUN)" --output doc/loop_gain.png
