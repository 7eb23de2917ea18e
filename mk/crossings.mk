# Crossings of the ranges, run by hand

.PHONY: crossings

# Run the shortest bench of each block at every crossing
# Two cores at most, because the machine is shared while it runs.
crossings: netlists counter
	signoff run crossings/crossings.toml -j 2
