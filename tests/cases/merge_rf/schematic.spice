.subckt tiny g s x y vss
xm1 x g s vss sg13_lv_nmos w=2u l=0.13u ng=2 rfmode=1
xmp y g vss vss sg13_lv_nmos w=1u l=0.13u
.ends tiny
