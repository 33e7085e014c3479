* tiny, extracted by Magic
.subckt tiny g s x y vss
X0 y g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0 rfmode=1
X1 s g x vss sg13_lv_nmos ad=0.3p pd=2.3u as=0.235p ps=1.47u w=1u l=0.13u pre_layout=0 rfmode=1
X2 x g s vss sg13_lv_nmos ad=0.235p pd=1.47u as=0.3p ps=2.3u w=1u l=0.13u pre_layout=0 rfmode=1
Cw0 g s 1.5e-15
.ends tiny
