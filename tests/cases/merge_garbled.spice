* A finger with a garbled length
.subckt garbled A Y VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0,13u
X1 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u
.ends
