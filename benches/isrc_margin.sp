isrc_margin: saturation margins of isrc_cas
.param iu = 4u
.param vcas = 0.35
.param vsw = 0.6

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

* output held at the low end of the rout range
VSW out 0 {vsw}
XDUT out vbn vcn 0 isrc_cas

.control
op
let iu_ua = -i(vsw)*1e6
let vx_v = v(xdut.x)

* run with --schematic: device probes miss the renumbered devices of an extraction
let vds1_v = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]
let vds2_v = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds]
let vdsat1_v = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat2_v = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]

* margins above vdsat
let m1_margin_v = vds1_v - vdsat1_v
let m2_margin_v = vds2_v - vdsat2_v
print iu_ua vx_v vds1_v vds2_v vdsat1_v vdsat2_v m1_margin_v m2_margin_v
.endc
.end
