* hand-written, neither a schematic name nor an extraction
.subckt dda A B
.ends
