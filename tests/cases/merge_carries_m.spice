* A finger that already carries m
.subckt carries A Y VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u m=2
X1 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u
.ends
