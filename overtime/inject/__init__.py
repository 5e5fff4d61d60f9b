"""Step 3 of the ageing flow (*overtime-ccs: method*, "Step 3: injection"): the aged cell netlist, written two ways from
the same requested threshold shifts. `source` puts a controlled source in series with each gate (the kit's transistor is
kept); `card` instantiates an aged copy of the kit's device subcircuit with an added threshold offset `dvto`."""
