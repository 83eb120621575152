* two-cell mirror as Magic extracts it, for the merge test
.subckt mirror vcc gate out
X0 vcc gate out vcc sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u
X1 out gate vcc vcc sg13_hv_pmos ad=1.4p pd=10.68u as=3.4p ps=20.68u w=10u l=2u
X2 vcc gate gate vcc sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u
X3 vcc vcc vcc vcc sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u
X4 out vss vss npn13g2 nx=1
X5 out vss vss npn13g2 nx=1
C0 out vcc 1.5f
.ends mirror
