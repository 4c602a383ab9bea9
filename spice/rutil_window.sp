* Rutil lock-window and harmonic samplers
.subckt rutil_window ph0 ph3 ph10 early late harm vdd vss

* input inverters
N1 c1 ph0 vss vss nmos_lvt l=20n nfin=1     $ the same on ph0 and ph10, so the PFD sees equal loads
N2 c1 ph0 vdd vdd pmos_lvt l=20n nfin=2
N3 d1 ph10 vss vss nmos_lvt l=20n nfin=1
N4 d1 ph10 vdd vdd pmos_lvt l=20n nfin=2

* clock delay for the late sampler
N5 c2 c1 vss vss nmos_lvt l=60n nfin=1      $ long channel: the two stages set the window width, 2 tau_w
N6 c2 c1 vdd vdd pmos_lvt l=60n nfin=2
N7 c3 c2 vss vss nmos_lvt l=60n nfin=1
N8 c3 c2 vdd vdd pmos_lvt l=60n nfin=2

* data
N9 d2 d1 vss vss nmos_lvt l=20n nfin=1
N10 d2 d1 vdd vdd pmos_lvt l=20n nfin=1     $ slow rise centres the window on ph0

* early: d2 sampled on the falling edge of c1
N11 xe d2 vdd vdd pmos_lvt l=20n nfin=1
N12 xe c1 xe1 vss nmos_lvt l=20n nfin=1
N13 xe1 d2 vss vss nmos_lvt l=20n nfin=1
N14 ye c1 vss vss nmos_lvt l=20n nfin=1
N15 ye xe ye1 vdd pmos_lvt l=20n nfin=1
N16 ye1 c1 vdd vdd pmos_lvt l=20n nfin=1
N17 qe ye vss vss nmos_lvt l=20n nfin=1
N18 qe c1 qe1 vdd pmos_lvt l=20n nfin=1
N19 qe1 ye vdd vdd pmos_lvt l=20n nfin=1
N20 early qe vss vss nmos_lvt l=20n nfin=1
N21 early qe vdd vdd pmos_lvt l=20n nfin=2

* late: d2 sampled on the falling edge of c3
N22 xl d2 vdd vdd pmos_lvt l=20n nfin=1
N23 xl c3 xl1 vss nmos_lvt l=20n nfin=1
N24 xl1 d2 vss vss nmos_lvt l=20n nfin=1
N25 yl c3 vss vss nmos_lvt l=20n nfin=1
N26 yl xl yl1 vdd pmos_lvt l=20n nfin=1
N27 yl1 c3 vdd vdd pmos_lvt l=20n nfin=1
N28 ql yl vss vss nmos_lvt l=20n nfin=1
N29 ql c3 ql1 vdd pmos_lvt l=20n nfin=1
N30 ql1 yl vdd vdd pmos_lvt l=20n nfin=1
N31 lb ql vss vss nmos_lvt l=20n nfin=1
N32 lb ql vdd vdd pmos_lvt l=20n nfin=2
N33 late lb vss vss nmos_lvt l=20n nfin=1
N34 late lb vdd vdd pmos_lvt l=20n nfin=2

* harmonic: ph3 sampled on the falling edge of c1
N35 xh ph3 vdd vdd pmos_lvt l=20n nfin=1    $ minimum load, as ph3 is also a duty tap
N36 xh c1 xh1 vss nmos_lvt l=20n nfin=1     $ earliest clock: at D = 2T ph3 falls only 0.1 T after ph0
N37 xh1 ph3 vss vss nmos_lvt l=20n nfin=1
N38 yh c1 vss vss nmos_lvt l=20n nfin=1
N39 yh xh yh1 vdd pmos_lvt l=20n nfin=1
N40 yh1 c1 vdd vdd pmos_lvt l=20n nfin=1
N41 qh yh vss vss nmos_lvt l=20n nfin=1
N42 qh c1 qh1 vdd pmos_lvt l=20n nfin=1
N43 qh1 yh vdd vdd pmos_lvt l=20n nfin=1
N44 harm qh vss vss nmos_lvt l=20n nfin=1
N45 harm qh vdd vdd pmos_lvt l=20n nfin=2
.ends
