* Rutil delay cell: a slow starved stage into mid, a fast starved stage out, bands switched on mid
.subckt rutil_dcell in out vcn vcp b0 b1 pdn vdd vss

* first stage: sets the delay, so its input edge is sharp and its own ramp is slow
N1 mid in sn1 vss nmos_lvt l=20n nfin=2
N2 mid in sp1 vdd pmos_lvt l=20n nfin=3
N3 sn1 vcn rn1 vss nmos_lvt l=40n nfin=1    $ six units on one resistor: the rising tap edge hangs on this current
N4 sn1 vcn rn1 vss nmos_lvt l=40n nfin=1
N5 sn1 vcn rn1 vss nmos_lvt l=40n nfin=1
N6 sn1 vcn rn1 vss nmos_lvt l=40n nfin=1
N7 sn1 vcn rn1 vss nmos_lvt l=40n nfin=1
N8 sn1 vcn rn1 vss nmos_lvt l=40n nfin=1
Rn1 rn1 vss {2k*rfac}                       $ 12k a unit, as the replica's units
N9 sp1 vcp vdd vdd pmos_lvt l=40n nfin=4    $ 3.5 times the replica's fins: rising and falling edges match over the corners
N10 sp1 vcp vdd vdd pmos_lvt l=40n nfin=3

* fixed and switched loads on mid
* The loads hang on transmission gates, so each cap follows the whole ramp both ways: a threshold does not move
* the charge it adds, and rising and falling edges see the same load.
Cm mid vss {0.3f*cfac}
N11 b0n b0 vss vss nmos_lvt l=20n nfin=1
N12 b0n b0 vdd vdd pmos_lvt l=20n nfin=1
N13 b1n b1 vss vss nmos_lvt l=20n nfin=1
N14 b1n b1 vdd vdd pmos_lvt l=20n nfin=1
N15 mid b0n la vdd pmos_lvt l=20n nfin=2
N16 mid b0 la vss nmos_lvt l=20n nfin=1
Cla la vss {0.2f*cfac}                      $ band 1; 0.2 fF and 1.4 fF keep adjacent bands overlapping at ss
N17 mid b1n lb vdd pmos_lvt l=20n nfin=2
N18 mid b1 lb vss nmos_lvt l=20n nfin=1
Clb lb vss {1.4f*cfac}                     $ band 2, both for band 3

* second stage: starved lightly, so out is a sharp edge for the taps and the next cell
N19 out mid sn2 vss nmos_lvt l=20n nfin=1   $ four units a side average the trip point on the slow mid ramp
N20 out mid sn2 vss nmos_lvt l=20n nfin=1
N21 out mid sn2 vss nmos_lvt l=20n nfin=1
N22 out mid sn2 vss nmos_lvt l=20n nfin=1
N23 out mid sp2 vdd pmos_lvt l=20n nfin=2
N24 out mid sp2 vdd pmos_lvt l=20n nfin=2
N25 out mid sp2 vdd pmos_lvt l=20n nfin=2
N26 out mid sp2 vdd pmos_lvt l=20n nfin=2
N27 sn2 vcn vss vss nmos_lvt l=20n nfin=4
N28 sn2 vcn vss vss nmos_lvt l=20n nfin=4
N29 sp2 vcp vdd vdd pmos_lvt l=20n nfin=4
N30 sp2 vcp vdd vdd pmos_lvt l=20n nfin=4
N31 sp2 vcp vdd vdd pmos_lvt l=20n nfin=4

* power-down
* The starvers are off in power-down, so nothing else holds the cell: out would drift by leakage into the tap
* buffer's switching point and toggle it long after the line stopped.
N32 out pdn vss vss nmos_lvt l=20n nfin=1
.ends
