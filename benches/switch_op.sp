switch_op: common node of a 16-unit segment
.param iu = 4u
.param vcas = 0.35
.param lu = 0.15
.param vfs = 1.749
.param vload = 1.8

* least crossing voltage of the drivers, checked at every corner
.param vxmin = 1.50
.csparam vdd_sweep = {vdd}
.csparam vxmin_check = {vxmin}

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

* gates, static: on at vdd, off at 0
* alter voff to 0 to put both gates at the crossing voltage vx
VX gx 0 {vdd}
VON gon gx 0
VOFF goff gx {-vdd}

* segment, unit switch W 0.42 um
VP042 p042 0 {vfs}
VN042 n042 0 {vload}
XSP042 p042 gon c042 0 sky130_fd_pr__nfet_01v8 W=0.42 L={lu} m=16
XSN042 n042 goff c042 0 sky130_fd_pr__nfet_01v8 W=0.42 L={lu} m=16
XI042_1 c042 vbn vcn 0 isrc_cas
XI042_2 c042 vbn vcn 0 isrc_cas
XI042_3 c042 vbn vcn 0 isrc_cas
XI042_4 c042 vbn vcn 0 isrc_cas
XI042_5 c042 vbn vcn 0 isrc_cas
XI042_6 c042 vbn vcn 0 isrc_cas
XI042_7 c042 vbn vcn 0 isrc_cas
XI042_8 c042 vbn vcn 0 isrc_cas
XI042_9 c042 vbn vcn 0 isrc_cas
XI042_10 c042 vbn vcn 0 isrc_cas
XI042_11 c042 vbn vcn 0 isrc_cas
XI042_12 c042 vbn vcn 0 isrc_cas
XI042_13 c042 vbn vcn 0 isrc_cas
XI042_14 c042 vbn vcn 0 isrc_cas
XI042_15 c042 vbn vcn 0 isrc_cas
XI042_16 c042 vbn vcn 0 isrc_cas

* segment, unit switch W 0.5 um
VP050 p050 0 {vfs}
VN050 n050 0 {vload}
XSP050 p050 gon c050 0 sky130_fd_pr__nfet_01v8 W=0.5 L={lu} m=16
XSN050 n050 goff c050 0 sky130_fd_pr__nfet_01v8 W=0.5 L={lu} m=16
XI050_1 c050 vbn vcn 0 isrc_cas
XI050_2 c050 vbn vcn 0 isrc_cas
XI050_3 c050 vbn vcn 0 isrc_cas
XI050_4 c050 vbn vcn 0 isrc_cas
XI050_5 c050 vbn vcn 0 isrc_cas
XI050_6 c050 vbn vcn 0 isrc_cas
XI050_7 c050 vbn vcn 0 isrc_cas
XI050_8 c050 vbn vcn 0 isrc_cas
XI050_9 c050 vbn vcn 0 isrc_cas
XI050_10 c050 vbn vcn 0 isrc_cas
XI050_11 c050 vbn vcn 0 isrc_cas
XI050_12 c050 vbn vcn 0 isrc_cas
XI050_13 c050 vbn vcn 0 isrc_cas
XI050_14 c050 vbn vcn 0 isrc_cas
XI050_15 c050 vbn vcn 0 isrc_cas
XI050_16 c050 vbn vcn 0 isrc_cas

* segment, unit switch W 1 um
VP100 p100 0 {vfs}
VN100 n100 0 {vload}
XSP100 p100 gon c100 0 sky130_fd_pr__nfet_01v8 W=1 L={lu} m=16
XSN100 n100 goff c100 0 sky130_fd_pr__nfet_01v8 W=1 L={lu} m=16
XI100_1 c100 vbn vcn 0 isrc_cas
XI100_2 c100 vbn vcn 0 isrc_cas
XI100_3 c100 vbn vcn 0 isrc_cas
XI100_4 c100 vbn vcn 0 isrc_cas
XI100_5 c100 vbn vcn 0 isrc_cas
XI100_6 c100 vbn vcn 0 isrc_cas
XI100_7 c100 vbn vcn 0 isrc_cas
XI100_8 c100 vbn vcn 0 isrc_cas
XI100_9 c100 vbn vcn 0 isrc_cas
XI100_10 c100 vbn vcn 0 isrc_cas
XI100_11 c100 vbn vcn 0 isrc_cas
XI100_12 c100 vbn vcn 0 isrc_cas
XI100_13 c100 vbn vcn 0 isrc_cas
XI100_14 c100 vbn vcn 0 isrc_cas
XI100_15 c100 vbn vcn 0 isrc_cas
XI100_16 c100 vbn vcn 0 isrc_cas

* segment, unit switch W 2 um
VP200 p200 0 {vfs}
VN200 n200 0 {vload}
XSP200 p200 gon c200 0 sky130_fd_pr__nfet_01v8 W=2 L={lu} m=16
XSN200 n200 goff c200 0 sky130_fd_pr__nfet_01v8 W=2 L={lu} m=16
XI200_1 c200 vbn vcn 0 isrc_cas
XI200_2 c200 vbn vcn 0 isrc_cas
XI200_3 c200 vbn vcn 0 isrc_cas
XI200_4 c200 vbn vcn 0 isrc_cas
XI200_5 c200 vbn vcn 0 isrc_cas
XI200_6 c200 vbn vcn 0 isrc_cas
XI200_7 c200 vbn vcn 0 isrc_cas
XI200_8 c200 vbn vcn 0 isrc_cas
XI200_9 c200 vbn vcn 0 isrc_cas
XI200_10 c200 vbn vcn 0 isrc_cas
XI200_11 c200 vbn vcn 0 isrc_cas
XI200_12 c200 vbn vcn 0 isrc_cas
XI200_13 c200 vbn vcn 0 isrc_cas
XI200_14 c200 vbn vcn 0 isrc_cas
XI200_15 c200 vbn vcn 0 isrc_cas
XI200_16 c200 vbn vcn 0 isrc_cas

.control

* static point
op
echo static point
let w042_cn_static_v = v(c042)
let w042_iseg_static_ua = -(i(vp042) + i(vn042))*1e6
let limit = 0.99*w042_iseg_static_ua
set w042_ilim = "$&limit"
set w042_istatic = "$&w042_iseg_static_ua"
print w042_cn_static_v w042_iseg_static_ua
let w050_cn_static_v = v(c050)
let w050_iseg_static_ua = -(i(vp050) + i(vn050))*1e6
let limit = 0.99*w050_iseg_static_ua
set w050_ilim = "$&limit"
set w050_istatic = "$&w050_iseg_static_ua"
print w050_cn_static_v w050_iseg_static_ua
let w100_cn_static_v = v(c100)
let w100_iseg_static_ua = -(i(vp100) + i(vn100))*1e6
let limit = 0.99*w100_iseg_static_ua
set w100_ilim = "$&limit"
set w100_istatic = "$&w100_iseg_static_ua"
print w100_cn_static_v w100_iseg_static_ua
let w200_cn_static_v = v(c200)
let w200_iseg_static_ua = -(i(vp200) + i(vn200))*1e6
let limit = 0.99*w200_iseg_static_ua
set w200_ilim = "$&limit"
set w200_istatic = "$&w200_iseg_static_ua"
print w200_cn_static_v w200_iseg_static_ua

* both gates at vx, from vdd down to 0.8 V
alter voff dc=0
dc vx $&vdd_sweep 0.8 -0.002
echo crossing sweep

* unit W 0.42 um
let iseg042 = -(i(vp042) + i(vn042))*1e6
let ion042 = -i(vp042)*1e6
let ioff042 = -i(vn042)*1e6
meas dc w042_vx_cn0v6_v when v(c042)=0.6 cross=1
meas dc w042_ion_cross_ua find ion042 when v(c042)=0.6 cross=1
meas dc w042_ioff_cross_ua find ioff042 when v(c042)=0.6 cross=1
let w042_vgs_half_v = w042_vx_cn0v6_v - 0.6
print w042_vgs_half_v
meas dc w042_vx_drop1pct_v when iseg042=$w042_ilim cross=1
meas dc w042_cn_drop1pct_v find v(c042) when iseg042=$w042_ilim cross=1
meas dc w042_cn_vx1v6_v find v(c042) at=1.6
meas dc w042_cn_vx1v5_v find v(c042) at=1.5
meas dc w042_cn_vx1v4_v find v(c042) at=1.4
meas dc w042_cn_vx1v3_v find v(c042) at=1.3
meas dc w042_cn_vx1v2_v find v(c042) at=1.2
meas dc w042_cn_vx1v1_v find v(c042) at=1.1
meas dc w042_cn_vx1v0_v find v(c042) at=1.0
meas dc w042_cn_vxmin_v find v(c042) at=$&vxmin_check
meas dc w042_iseg_vxmin_ua find iseg042 at=$&vxmin_check
let w042_drop_vxmin_pct = 100*(1 - w042_iseg_vxmin_ua/$w042_istatic)
let w042_cn_margin_v = w042_cn_vxmin_v - 0.6
let w042_vx_margin_v = vxmin_check - w042_vx_cn0v6_v
print w042_drop_vxmin_pct w042_cn_margin_v w042_vx_margin_v

* unit W 0.5 um
let iseg050 = -(i(vp050) + i(vn050))*1e6
let ion050 = -i(vp050)*1e6
let ioff050 = -i(vn050)*1e6
meas dc w050_vx_cn0v6_v when v(c050)=0.6 cross=1
meas dc w050_ion_cross_ua find ion050 when v(c050)=0.6 cross=1
meas dc w050_ioff_cross_ua find ioff050 when v(c050)=0.6 cross=1
let w050_vgs_half_v = w050_vx_cn0v6_v - 0.6
print w050_vgs_half_v
meas dc w050_vx_drop1pct_v when iseg050=$w050_ilim cross=1
meas dc w050_cn_drop1pct_v find v(c050) when iseg050=$w050_ilim cross=1
meas dc w050_cn_vx1v6_v find v(c050) at=1.6
meas dc w050_cn_vx1v5_v find v(c050) at=1.5
meas dc w050_cn_vx1v4_v find v(c050) at=1.4
meas dc w050_cn_vx1v3_v find v(c050) at=1.3
meas dc w050_cn_vx1v2_v find v(c050) at=1.2
meas dc w050_cn_vx1v1_v find v(c050) at=1.1
meas dc w050_cn_vx1v0_v find v(c050) at=1.0
meas dc w050_cn_vxmin_v find v(c050) at=$&vxmin_check
meas dc w050_iseg_vxmin_ua find iseg050 at=$&vxmin_check
let w050_drop_vxmin_pct = 100*(1 - w050_iseg_vxmin_ua/$w050_istatic)
let w050_cn_margin_v = w050_cn_vxmin_v - 0.6
let w050_vx_margin_v = vxmin_check - w050_vx_cn0v6_v
print w050_drop_vxmin_pct w050_cn_margin_v w050_vx_margin_v

* unit W 1 um
let iseg100 = -(i(vp100) + i(vn100))*1e6
let ion100 = -i(vp100)*1e6
let ioff100 = -i(vn100)*1e6
meas dc w100_vx_cn0v6_v when v(c100)=0.6 cross=1
meas dc w100_ion_cross_ua find ion100 when v(c100)=0.6 cross=1
meas dc w100_ioff_cross_ua find ioff100 when v(c100)=0.6 cross=1
let w100_vgs_half_v = w100_vx_cn0v6_v - 0.6
print w100_vgs_half_v
meas dc w100_vx_drop1pct_v when iseg100=$w100_ilim cross=1
meas dc w100_cn_drop1pct_v find v(c100) when iseg100=$w100_ilim cross=1
meas dc w100_cn_vx1v6_v find v(c100) at=1.6
meas dc w100_cn_vx1v5_v find v(c100) at=1.5
meas dc w100_cn_vx1v4_v find v(c100) at=1.4
meas dc w100_cn_vx1v3_v find v(c100) at=1.3
meas dc w100_cn_vx1v2_v find v(c100) at=1.2
meas dc w100_cn_vx1v1_v find v(c100) at=1.1
meas dc w100_cn_vx1v0_v find v(c100) at=1.0
meas dc w100_cn_vxmin_v find v(c100) at=$&vxmin_check
meas dc w100_iseg_vxmin_ua find iseg100 at=$&vxmin_check
let w100_drop_vxmin_pct = 100*(1 - w100_iseg_vxmin_ua/$w100_istatic)
let w100_cn_margin_v = w100_cn_vxmin_v - 0.6
let w100_vx_margin_v = vxmin_check - w100_vx_cn0v6_v
print w100_drop_vxmin_pct w100_cn_margin_v w100_vx_margin_v

* unit W 2 um
let iseg200 = -(i(vp200) + i(vn200))*1e6
let ion200 = -i(vp200)*1e6
let ioff200 = -i(vn200)*1e6
meas dc w200_vx_cn0v6_v when v(c200)=0.6 cross=1
meas dc w200_ion_cross_ua find ion200 when v(c200)=0.6 cross=1
meas dc w200_ioff_cross_ua find ioff200 when v(c200)=0.6 cross=1
let w200_vgs_half_v = w200_vx_cn0v6_v - 0.6
print w200_vgs_half_v
meas dc w200_vx_drop1pct_v when iseg200=$w200_ilim cross=1
meas dc w200_cn_drop1pct_v find v(c200) when iseg200=$w200_ilim cross=1
meas dc w200_cn_vx1v6_v find v(c200) at=1.6
meas dc w200_cn_vx1v5_v find v(c200) at=1.5
meas dc w200_cn_vx1v4_v find v(c200) at=1.4
meas dc w200_cn_vx1v3_v find v(c200) at=1.3
meas dc w200_cn_vx1v2_v find v(c200) at=1.2
meas dc w200_cn_vx1v1_v find v(c200) at=1.1
meas dc w200_cn_vx1v0_v find v(c200) at=1.0
meas dc w200_cn_vxmin_v find v(c200) at=$&vxmin_check
meas dc w200_iseg_vxmin_ua find iseg200 at=$&vxmin_check
let w200_drop_vxmin_pct = 100*(1 - w200_iseg_vxmin_ua/$w200_istatic)
let w200_cn_margin_v = w200_cn_vxmin_v - 0.6
let w200_vx_margin_v = vxmin_check - w200_vx_cn0v6_v
print w200_drop_vxmin_pct w200_cn_margin_v w200_vx_margin_v

let vxmin_v = vxmin_check
print vxmin_v
.endc
.end
