* leaf with its first two ports exchanged

.subckt leaf Y A VSSA
.ends leaf
