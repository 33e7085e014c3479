.subckt coil a b sub l=1n q=12 fq=5g fsr=25g rfeed=0
* series loss for the quoted Q at fq; shunt C at each end, to sub, for self-resonance at fsr
* rfeed: the on-chip route to the coil, estimated from the layout, since extraction is capacitance only
l1 a mid {l}
r1 mid b {6.283185307*fq*l/q + rfeed}
c1 a sub {1/(2*(6.283185307*fsr)**2*l)}
c2 b sub {1/(2*(6.283185307*fsr)**2*l)}
.ends coil
