# Datasheet plots

.PHONY: plots

# Draw the step, transfer, R_on and reconstruction plots into doc/
# The records come from the latest runs of the model and reconstruct benches.
# Give PLOTS_RUNS to name the run folders instead.
plots:
	tclsh doc/plots.tcl $(PLOTS_RUNS)
