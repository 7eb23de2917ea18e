# Long records of the sampler model, run by hand

.PHONY: model-calibration model-droop

# Sweep VREF through the model and the counter at every corner
# Each corner's model bench run is repeated first when its inputs are newer.
model-calibration: netlists layout
	tclsh scripts/model_records.tcl calibration

# Hold one rail sample for 10 us at every corner
model-droop: netlists layout
	tclsh scripts/model_records.tcl droop
