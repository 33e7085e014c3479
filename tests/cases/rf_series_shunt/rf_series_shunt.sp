series 30 ohm then shunt 100 ohm and 0.2 pF at port 2, in rf bench layout

* PORTS
v1 e1 0 dc 0 ac 1
v2 e2 0 dc 0 ac 0
rport1 e1 p1 50 noisy=0
rport2 e2 p2 50 noisy=0

* NETWORK
rseries p1 p2 30
rshunt p2 0 100
cshunt p2 0 0.2p

* Run at T0 = 290 K so that the network's own noise gives F = 1/G_A.
.temp 16.85
.option sparse

.control
set wr_singlescale
set wr_vecnames
ac lin 196 0.5e9 20e9
wrdata rf_drive1.txt v(p1) v(p2)
alter v1 ac = 0
alter v2 ac = 1
ac lin 196 0.5e9 20e9
wrdata rf_drive2.txt v(p1) v(p2)
noise v(p2) v1 lin 9 4.8e9 5.2e9
setplot previous
wrdata rf_noise.txt inoise_spectrum
.endc
.end
