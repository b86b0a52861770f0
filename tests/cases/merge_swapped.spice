* Two fingers of one inverter pull-down, the second drawn with drain and source swapped
.subckt pulldown A Y VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2.4u w=0.5u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.3p pd=3.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
.ends
