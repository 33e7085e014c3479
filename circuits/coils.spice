.subckt coil a b l=1n q=12 fq=5g fsr=25g rfeed=0
* series loss for the quoted Q at fq; shunt C at each end for self-resonance at fsr
* rfeed: the on-chip route to the coil, estimated from the layout, since extraction is capacitance only
l1 a mid {l}
r1 mid b {6.283185307*fq*l/q + rfeed}
c1 a 0 {1/(2*(6.283185307*fsr)**2*l)}
c2 b 0 {1/(2*(6.283185307*fsr)**2*l)}
.ends coil
