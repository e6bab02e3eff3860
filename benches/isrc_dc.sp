isrc_dc: unit current of isrc_cas
.param iu = 4u
.param vcas = 0.35
.param vsw = 1.0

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

* output held
VSW out 0 {vsw}
XDUT out vbn vcn 0 isrc_cas

.control
op
let iu_ua = -i(vsw)*1e6
let vbn_v = v(vbn)
let vcn_v = v(vcn)
let vx_v = v(xdut.x)
print iu_ua vbn_v vcn_v vx_v
.endc
.end
