* Pairs of fingers, one of each with as=0, narrower and wider than the kit's wmin
.subckt pairs A B Y Z VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=0.1u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.5u as=80f ps=1.1u w=0.1u l=0.13u pre_layout=0
X2 Z B VDD VDD sg13_lv_pmos ad=0.2p pd=2.1u as=0.15p ps=1.7u w=0.5u l=0.13u pre_layout=0
X3 Z B VDD VDD sg13_lv_pmos ad=0 pd=0 as=0 ps=0 w=0.5u l=0.13u pre_layout=0
.ends
