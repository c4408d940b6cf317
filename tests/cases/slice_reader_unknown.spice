* a resistor is neither a transistor nor an instance
.subckt top A Y
R1 A Y 1k
.ends
