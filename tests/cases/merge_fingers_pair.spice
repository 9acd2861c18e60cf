* two fingers of one device, one drawn the other way round, and dummies
.subckt pair d g s b
X0 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X1 s g d b sg13_hv_nmos ad=3p pd=8u as=0.5p ps=3u w=5u l=1u pre_layout=0
X2 b b b b sg13_hv_nmos ad=9p pd=9u as=9p ps=9u w=5u l=1u pre_layout=0
X3 d g s b sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=2u pre_layout=0
X4 d s cap_cmim l=5u w=5u
X5 b b cap_cmim l=5u w=5u
Cw0 d s 1.5e-15
.ends pair
