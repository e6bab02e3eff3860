otrim_unit: current of candidate 1 uA trim units and the leakage of an off series switch
.param iu = 4u
.param vcas = 0.35

* candidate unit: source, cascode and series switch
.subckt trim_unit out sw vbn vcn vss w=1.2 l1=8.75 lsw=0.5
XM1 x vbn vss vss sky130_fd_pr__nfet_01v8 W={w} L={l1} nf=1 m=1
XM2 y vcn x vss sky130_fd_pr__nfet_01v8 W={w} L=1 nf=1 m=1
XM3 out sw y vss sky130_fd_pr__nfet_01v8 W=0.42 L={lsw} nf=1 m=1
.ends trim_unit

* bias replica
* keep 16 instances, never m=16: each copy draws its own mismatch
IREF 0 vbn {16*iu}
XREP1 vbn vbn vcn 0 isrc_cas
XREP2 vbn vbn vcn 0 isrc_cas
XREP3 vbn vbn vcn 0 isrc_cas
XREP4 vbn vbn vcn 0 isrc_cas
XREP5 vbn vbn vcn 0 isrc_cas
XREP6 vbn vbn vcn 0 isrc_cas
XREP7 vbn vbn vcn 0 isrc_cas
XREP8 vbn vbn vcn 0 isrc_cas
XREP9 vbn vbn vcn 0 isrc_cas
XREP10 vbn vbn vcn 0 isrc_cas
XREP11 vbn vbn vcn 0 isrc_cas
XREP12 vbn vbn vcn 0 isrc_cas
XREP13 vbn vbn vcn 0 isrc_cas
XREP14 vbn vbn vcn 0 isrc_cas
XREP15 vbn vbn vcn 0 isrc_cas
XREP16 vbn vbn vcn 0 isrc_cas

* cascode bias
EVCN vcn vcs vbn 0 1
VCAS vcs 0 {vcas}

* units on, out held at 1.75 V
VON on 0 {vdd}
VA oa 0 1.75
XA oa on vbn vcn 0 trim_unit w=1 l1=8
VB ob 0 1.75
XB ob on vbn vcn 0 trim_unit w=1 l1=6.93
VC oc 0 1.75
XC oc on vbn vcn 0 trim_unit w=1.2 l1=8.75

* units off, out held at 1.8 V
VOFF off 0 0
VD od 0 1.8
XD od off vbn vcn 0 trim_unit lsw=0.15
VE oe 0 1.8
XE oe off vbn vcn 0 trim_unit lsw=0.5

.control
op
let iu_w1_l8_ua = -i(va)*1e6
let iu_w1_l6p93_ua = -i(vb)*1e6
let iu_w1p2_l8p75_ua = -i(vc)*1e6
let leak_l0p15_na = -i(vd)*1e9
let leak_l0p5_na = -i(ve)*1e9
let vbn_v = v(vbn)
print iu_w1_l8_ua iu_w1_l6p93_ua iu_w1p2_l8p75_ua leak_l0p15_na leak_l0p5_na vbn_v
.endc
.end
