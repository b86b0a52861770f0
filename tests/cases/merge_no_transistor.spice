* Wiring capacitance only
.subckt wires A Y VSS
Cw0 A VSS 1.1f
Cw1 Y VSS 0.7f
.ends
