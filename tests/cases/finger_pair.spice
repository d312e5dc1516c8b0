* pair of hv devices in fingers, with dummies and wiring, in the form Magic extracts
.subckt pair d g s vss
X0 d g vss vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.45u pre_layout=0
X1 vss g d vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X2 d g vss vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X3 vss g d vss sg13_hv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X4 s g d vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X5 d g s vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X8 s g d vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X9 d g s vss sg13_hv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X6 vss vss vss vss sg13_hv_nmos ad=0.475p pd=2.88u as=0 ps=0 w=2.5u l=0.45u pre_layout=0
X7 g s cap_cmim l=10u w=10u
Cw0 d vss 5.9e-14
.ends pair
