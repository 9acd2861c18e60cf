* one finger, a resistor whose body is a floating net, and its ties
.subckt body d g s b
X0 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X1 d s b rppd l=20u w=1u
Cw0 d s 1.5e-15
Cw1 net_body b 3e-15
Cw2 net_body d 0.5e-15
Rfloat0 net_body 0 1e15
Rtie s 0 1e15
.ends body
