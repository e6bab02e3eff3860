otrim_unit_mc: eight copies each of two candidate 1 uA trim units, for their mismatch
.param iu = 4u
.param vcas = 0.35

* candidate unit without its switch, out held at 1.75 V
.subckt trim_source out vbn vcn vss w=1.2 l1=8.75
XM1 x vbn vss vss sky130_fd_pr__nfet_01v8 W={w} L={l1} nf=1 m=1
XM2 out vcn x vss sky130_fd_pr__nfet_01v8 W={w} L=1 nf=1 m=1
.ends trim_source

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

* keep one instance a copy: each draws its own mismatch
VOUT out 0 1.75
VA1 a1 out 0
XA1 a1 vbn vcn 0 trim_source w=1 l1=6.93
VA2 a2 out 0
XA2 a2 vbn vcn 0 trim_source w=1 l1=6.93
VA3 a3 out 0
XA3 a3 vbn vcn 0 trim_source w=1 l1=6.93
VA4 a4 out 0
XA4 a4 vbn vcn 0 trim_source w=1 l1=6.93
VA5 a5 out 0
XA5 a5 vbn vcn 0 trim_source w=1 l1=6.93
VA6 a6 out 0
XA6 a6 vbn vcn 0 trim_source w=1 l1=6.93
VA7 a7 out 0
XA7 a7 vbn vcn 0 trim_source w=1 l1=6.93
VA8 a8 out 0
XA8 a8 vbn vcn 0 trim_source w=1 l1=6.93
VB1 b1 out 0
XB1 b1 vbn vcn 0 trim_source w=1.2 l1=8.75
VB2 b2 out 0
XB2 b2 vbn vcn 0 trim_source w=1.2 l1=8.75
VB3 b3 out 0
XB3 b3 vbn vcn 0 trim_source w=1.2 l1=8.75
VB4 b4 out 0
XB4 b4 vbn vcn 0 trim_source w=1.2 l1=8.75
VB5 b5 out 0
XB5 b5 vbn vcn 0 trim_source w=1.2 l1=8.75
VB6 b6 out 0
XB6 b6 vbn vcn 0 trim_source w=1.2 l1=8.75
VB7 b7 out 0
XB7 b7 vbn vcn 0 trim_source w=1.2 l1=8.75
VB8 b8 out 0
XB8 b8 vbn vcn 0 trim_source w=1.2 l1=8.75

.control
op
let w1_1 = -i(va1)*1e6
let w1_2 = -i(va2)*1e6
let w1_3 = -i(va3)*1e6
let w1_4 = -i(va4)*1e6
let w1_5 = -i(va5)*1e6
let w1_6 = -i(va6)*1e6
let w1_7 = -i(va7)*1e6
let w1_8 = -i(va8)*1e6
let w1p2_1 = -i(vb1)*1e6
let w1p2_2 = -i(vb2)*1e6
let w1p2_3 = -i(vb3)*1e6
let w1p2_4 = -i(vb4)*1e6
let w1p2_5 = -i(vb5)*1e6
let w1p2_6 = -i(vb6)*1e6
let w1p2_7 = -i(vb7)*1e6
let w1p2_8 = -i(vb8)*1e6
print w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 
print w1p2_1 w1p2_2 w1p2_3 w1p2_4 w1p2_5 w1p2_6 w1p2_7 w1p2_8 
.endc
.end
