* Rutil phase-frequency detector: two TSPC edge cells with reset, enable retimed by ref
.subckt rutil_pfd ref fb en up upb dn dnb vdd vss

* enable retimed on the rising edge of ref
N1 ea1 en vdd vdd pmos_lvt l=20n nfin=1
N2 ea ref ea1 vdd pmos_lvt l=20n nfin=1
N3 ea en vss vss nmos_lvt l=20n nfin=1
N4 eb ref vdd vdd pmos_lvt l=20n nfin=1
N5 eb ea eb1 vss nmos_lvt l=20n nfin=1
N6 eb1 ref vss vss nmos_lvt l=20n nfin=1
N7 enq eb vdd vdd pmos_lvt l=20n nfin=1
N8 enq ref enq1 vss nmos_lvt l=20n nfin=1
N9 enq1 eb vss vss nmos_lvt l=20n nfin=1

* the same retimer on fb, unused, so that ref and fb carry equal loads
N10 fa1 en vdd vdd pmos_lvt l=20n nfin=1
N11 fa fb fa1 vdd pmos_lvt l=20n nfin=1
N12 fa en vss vss nmos_lvt l=20n nfin=1
N13 fb2 fb vdd vdd pmos_lvt l=20n nfin=1
N14 fb2 fa fb3 vss nmos_lvt l=20n nfin=1
N15 fb3 fb vss vss nmos_lvt l=20n nfin=1
N16 fq fb2 vdd vdd pmos_lvt l=20n nfin=1
N17 fq fb fq1 vss nmos_lvt l=20n nfin=1
N18 fq1 fb2 vss vss nmos_lvt l=20n nfin=1

* ref cell: ua arms while ref is low, ub = not (ua and ref) falls on the rising edge of ref
N19 ua1 ref vdd vdd pmos_lvt l=20n nfin=1
N20 ua rst ua1 vdd pmos_lvt l=20n nfin=1
N21 ua rst vss vss nmos_lvt l=20n nfin=1
N21b ua rst vss vss nmos_lvt l=20n nfin=1
N22 ub ref vdd vdd pmos_lvt l=20n nfin=1
N23 ub ua vdd vdd pmos_lvt l=20n nfin=1
N24 ub ua ub1 vss nmos_lvt l=20n nfin=1
N24b ub ua ub1 vss nmos_lvt l=20n nfin=1
N25 ub1 ref vss vss nmos_lvt l=20n nfin=1
N25b ub1 ref vss vss nmos_lvt l=20n nfin=1
N26 upr ub vss vss nmos_lvt l=20n nfin=1
N26b upr ub vss vss nmos_lvt l=20n nfin=1
N27 upr ub vdd vdd pmos_lvt l=20n nfin=1
N27b upr ub vdd vdd pmos_lvt l=20n nfin=1
N27c upr ub vdd vdd pmos_lvt l=20n nfin=1

* fb cell, the same
N28 da1 fb vdd vdd pmos_lvt l=20n nfin=1
N29 da rst da1 vdd pmos_lvt l=20n nfin=1
N30 da rst vss vss nmos_lvt l=20n nfin=1
N30b da rst vss vss nmos_lvt l=20n nfin=1
N31 db fb vdd vdd pmos_lvt l=20n nfin=1
N32 db da vdd vdd pmos_lvt l=20n nfin=1
N33 db da db1 vss nmos_lvt l=20n nfin=1
N33b db da db1 vss nmos_lvt l=20n nfin=1
N34 db1 fb vss vss nmos_lvt l=20n nfin=1
N34b db1 fb vss vss nmos_lvt l=20n nfin=1
N35 dnr db vss vss nmos_lvt l=20n nfin=1
N35b dnr db vss vss nmos_lvt l=20n nfin=1
N36 dnr db vdd vdd pmos_lvt l=20n nfin=1
N36b dnr db vdd vdd pmos_lvt l=20n nfin=1
N36c dnr db vdd vdd pmos_lvt l=20n nfin=1

* reset once both cells have fired, or while disabled: rstb = not (upr and dnr, or enq). Two inverters delay it
* into rstd, which ends both pulses at the output gates, so the delay sets the overlap (8.5 ps at tt, 12 ps at ss).
* A second gate of the same function disarms the cells through three inverters, so that the outputs always end
* before the cells reset.
N37 rstb upr rs1 vss nmos_lvt l=20n nfin=1
N37b rstb upr rs1 vss nmos_lvt l=20n nfin=1
N37c rstb upr rs1 vss nmos_lvt l=20n nfin=1
N37d rstb upr rs1 vss nmos_lvt l=20n nfin=1
N38 rs1 dnr vss vss nmos_lvt l=20n nfin=1
N38b rs1 dnr vss vss nmos_lvt l=20n nfin=1
N38c rs1 dnr vss vss nmos_lvt l=20n nfin=1
N38d rs1 dnr vss vss nmos_lvt l=20n nfin=1
N39 rstb enq vss vss nmos_lvt l=20n nfin=1
N40 rs2 upr vdd vdd pmos_lvt l=20n nfin=1
N41 rs2 dnr vdd vdd pmos_lvt l=20n nfin=1
N42 rstb enq rs2 vdd pmos_lvt l=20n nfin=1
N73 rsa rstb vss vss nmos_lvt l=20n nfin=1
N73b rsa rstb vss vss nmos_lvt l=20n nfin=1
N74 rsa rstb vdd vdd pmos_lvt l=20n nfin=1
N74b rsa rstb vdd vdd pmos_lvt l=20n nfin=1
N74c rsa rstb vdd vdd pmos_lvt l=20n nfin=1
N75 rstd rsa vss vss nmos_lvt l=20n nfin=1
N75b rstd rsa vss vss nmos_lvt l=20n nfin=1
N75c rstd rsa vss vss nmos_lvt l=20n nfin=1
N76 rstd rsa vdd vdd pmos_lvt l=20n nfin=1
N76b rstd rsa vdd vdd pmos_lvt l=20n nfin=1
N76c rstd rsa vdd vdd pmos_lvt l=20n nfin=1
N76d rstd rsa vdd vdd pmos_lvt l=20n nfin=1
N59 rsb upr rs3 vss nmos_lvt l=20n nfin=1
N60 rs3 dnr vss vss nmos_lvt l=20n nfin=1
N61 rsb enq vss vss nmos_lvt l=20n nfin=1
N62 rs4 upr vdd vdd pmos_lvt l=20n nfin=1
N63 rs4 dnr vdd vdd pmos_lvt l=20n nfin=1
N64 rsb enq rs4 vdd pmos_lvt l=20n nfin=1
N77 rsc rsb vss vss nmos_lvt l=20n nfin=1
N78 rsc rsb vdd vdd pmos_lvt l=20n nfin=1
N79 rsd rsc vss vss nmos_lvt l=20n nfin=1
N80 rsd rsc vdd vdd pmos_lvt l=20n nfin=1
N43 rst rsd vss vss nmos_lvt l=20n nfin=1
N44 rst rsd vdd vdd pmos_lvt l=20n nfin=1
N44b rst rsd vdd vdd pmos_lvt l=20n nfin=1

* outputs: each side is a NAND of its cell and rstd, a strong inverter that drives its vctrl switch, and a smaller
* inverter for its replica switch. The up side needs one more inverter, because its switch is a pMOS, and takes a
* copy of the down side's driver, so that both vctrl switches see the same edges. Every device is a one-fin unit,
* so that its offset averages.
N45 ux upr ob1 vss nmos_lvt l=20n nfin=1
N45b ux upr ob1 vss nmos_lvt l=20n nfin=1
N46 ob1 rstd vss vss nmos_lvt l=20n nfin=1
N46b ob1 rstd vss vss nmos_lvt l=20n nfin=1
N47 ux upr vdd vdd pmos_lvt l=20n nfin=1
N47b ux upr vdd vdd pmos_lvt l=20n nfin=1
N48 ux rstd vdd vdd pmos_lvt l=20n nfin=1
N48b ux rstd vdd vdd pmos_lvt l=20n nfin=1
N49 uy ux vss vss nmos_lvt l=20n nfin=1
N49b uy ux vss vss nmos_lvt l=20n nfin=1
N50 uy ux vss vss nmos_lvt l=20n nfin=1
N50b uy ux vss vss nmos_lvt l=20n nfin=1
N65 uy ux vdd vdd pmos_lvt l=20n nfin=1
N65b uy ux vdd vdd pmos_lvt l=20n nfin=1
N65c uy ux vdd vdd pmos_lvt l=20n nfin=1
N66 uy ux vdd vdd pmos_lvt l=20n nfin=1
N66b uy ux vdd vdd pmos_lvt l=20n nfin=1
N66c uy ux vdd vdd pmos_lvt l=20n nfin=1
N81 upb uy vss vss nmos_lvt l=20n nfin=1
N81b upb uy vss vss nmos_lvt l=20n nfin=1
N81c upb uy vss vss nmos_lvt l=20n nfin=1
N82 upb uy vss vss nmos_lvt l=20n nfin=1     $ five pull-down units against six: centres the balance between ss and ff
N82b upb uy vss vss nmos_lvt l=20n nfin=1
N83 upb uy vdd vdd pmos_lvt l=20n nfin=1
N83b upb uy vdd vdd pmos_lvt l=20n nfin=1
N83c upb uy vdd vdd pmos_lvt l=20n nfin=1
N84 upb uy vdd vdd pmos_lvt l=20n nfin=1
N84b upb uy vdd vdd pmos_lvt l=20n nfin=1
N84c upb uy vdd vdd pmos_lvt l=20n nfin=1
N67 up upb vss vss nmos_lvt l=20n nfin=1
N67b up upb vss vss nmos_lvt l=20n nfin=1
N67c up upb vss vss nmos_lvt l=20n nfin=1
N68 up upb vdd vdd pmos_lvt l=20n nfin=1
N68b up upb vdd vdd pmos_lvt l=20n nfin=1
N68c up upb vdd vdd pmos_lvt l=20n nfin=1
N68d up upb vdd vdd pmos_lvt l=20n nfin=1
N51 dx dnr ox1 vss nmos_lvt l=20n nfin=1
N51b dx dnr ox1 vss nmos_lvt l=20n nfin=1
N52 ox1 rstd vss vss nmos_lvt l=20n nfin=1
N52b ox1 rstd vss vss nmos_lvt l=20n nfin=1
N53 dx dnr vdd vdd pmos_lvt l=20n nfin=1
N53b dx dnr vdd vdd pmos_lvt l=20n nfin=1
N54 dx rstd vdd vdd pmos_lvt l=20n nfin=1
N54b dx rstd vdd vdd pmos_lvt l=20n nfin=1
N55 dn dx vss vss nmos_lvt l=20n nfin=1
N55b dn dx vss vss nmos_lvt l=20n nfin=1
N56 dn dx vss vss nmos_lvt l=20n nfin=1
N56b dn dx vss vss nmos_lvt l=20n nfin=1
N57 dn dx vdd vdd pmos_lvt l=20n nfin=1
N57b dn dx vdd vdd pmos_lvt l=20n nfin=1
N57c dn dx vdd vdd pmos_lvt l=20n nfin=1
N58 dn dx vdd vdd pmos_lvt l=20n nfin=1
N58b dn dx vdd vdd pmos_lvt l=20n nfin=1
N58c dn dx vdd vdd pmos_lvt l=20n nfin=1
N69 dnb dn vss vss nmos_lvt l=20n nfin=1
N69b dnb dn vss vss nmos_lvt l=20n nfin=1
N69c dnb dn vss vss nmos_lvt l=20n nfin=1
N70 dnb dn vdd vdd pmos_lvt l=20n nfin=1
N70b dnb dn vdd vdd pmos_lvt l=20n nfin=1
N70c dnb dn vdd vdd pmos_lvt l=20n nfin=1
N70d dnb dn vdd vdd pmos_lvt l=20n nfin=1
.ends
