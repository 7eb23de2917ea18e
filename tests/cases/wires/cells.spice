* small hierarchy for the route-load tests

.subckt top IN OUT VSSA
xmid IN OUT VSSA mid
xwires IN OUT VSSA top_wires
.ends top

.subckt mid A Y VSSA
xleaf A Y VSSA leaf
.ends mid

.subckt stray P VSSA
xleaf P P VSSA leaf
.ends stray
