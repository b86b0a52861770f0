* Fingers among lines that the merge leaves alone
.subckt mixed A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=2.1u as=0.2p ps=2.1u w=1u l=0.13u pre_layout=0
C0 A VSS 1.25f
X1 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=2.1u as=0.2p ps=2.1u w=1u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X3 Y A VSS VSS sg13_hv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.45u
X4 Y A VSS VSS sg13_hv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.45u
R0 A VDD 1k
Cw1 Y VSS 0.31f
.ends
