* PORT 1: 50 ohm, off-chip Lg (Q 30), pad
vs1 e1 0 dc 0 ac 0 sin(0 {emf_tone} {f_tone} {t_tone})
rs1 e1 p1 50 noisy=0
xlg p1 rfin coil l=4.8n q=30
cpad1 rfin 0 50f

* PORT 2: pad, 50 ohm
cpad2 p2 0 50f
rs2 p2 e2 50 noisy=0
vs2 e2 0 dc 0 ac 0
