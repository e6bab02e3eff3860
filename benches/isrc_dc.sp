isrc_dc: isrc_cas unit current at the switch common node, vbn from a 16-unit self-biased replica
* isrc_cas ports: out vbn vcn vss.
* vbn: an ideal 16 x iu reference into 16 copies of isrc_cas, each with out and vbn tied
*   (a self-biased, wide-swing cascode diode). The replica's M2 has the unit's vcn and current,
*   so its M1 drain sits at the unit's vx and vbn is taken at the unit's M1 Vds. The 16 copies
*   are the cell itself, so they follow its W, L and layout, and each draws its own mismatch.
* vcn: vbn + vcas, an ideal source referred to vbn. vx = vcn - Vgs2 then stays near vcas
*   at every corner, since the threshold of M2 follows that of M1 in vbn.
*   vcas = 0.35 V gave the highest worst-corner output resistance (see README.md).
* out: held at vsw, the switch common node. The figure is the current into out, iu_ua in uA;
*   vbn_v, vcn_v and vx_v (M1's drain, inner net x of the cell) are printed for the designer.
* isrc_cas has no supply pin and nothing here follows {vdd}: the spec rows say so in their reason.
.param iu = 4u
.param vcas = 0.35
.param vsw = 1.0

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
EVCN vcn vcs vbn 0 1
VCAS vcs 0 {vcas}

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
