* Two tap buffer fingers on TAPS and two pull-down fingers on OUT
.subckt taps SIN TAPS OUT VSS
X0 TAPS SIN VSS VSS sg13_lv_nmos ad=0.1995p pd=1.43u as=0.357p ps=2.78u w=1.05u l=0.13u pre_layout=0
X1 VSS SIN TAPS VSS sg13_lv_nmos ad=0.1995p pd=1.43u as=0.1995p ps=1.43u w=1.05u l=0.13u pre_layout=0
X2 OUT SIN VSS VSS sg13_lv_nmos ad=0.1995p pd=1.43u as=0.357p ps=2.78u w=1.05u l=0.13u pre_layout=0
X3 VSS SIN OUT VSS sg13_lv_nmos ad=0.1995p pd=1.43u as=0.1995p ps=1.43u w=1.05u l=0.13u pre_layout=0
.ends
