switch_cgg: gate capacitance of a unit switch
.param iu = 4u
.param vcas = 0.35
.param lu = 0.15
.param vfs = 1.749
.param vload = 1.8
.csparam vdd_gate = {vdd}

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

* on-gate of the segments that set the common node
VON gon 0 {vdd}

* gate ramp, 0 to vdd in 10 ns
* alter vstep to vdd for the on-state operating point
VRAMP gr gb pwl(0 0 1n 0 11n {vdd} 12n {vdd})
VSTEP gb 0 0

* segment at the static point, unit switch W 0.42 um
VP042 p042 0 {vfs}
VN042 n042 0 {vload}
XSP042 p042 gon c042 0 sky130_fd_pr__nfet_01v8 W=0.42 L={lu} m=16
XSN042 n042 0 c042 0 sky130_fd_pr__nfet_01v8 W=0.42 L={lu} m=16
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

* one unit and 16 units, source held at the common node
VS042 s042 0 0.9
VD042 d042 0 {vfs}
VG042 g042 gr 0
XU042 d042 g042 s042 0 sky130_fd_pr__nfet_01v8 W=0.42 L={lu}
VDM042 dm042 0 {vfs}
VGM042 gm042 gr 0
XM042 dm042 gm042 s042 0 sky130_fd_pr__nfet_01v8 W=0.42 L={lu} m=16

* segment at the static point, unit switch W 0.5 um
VP050 p050 0 {vfs}
VN050 n050 0 {vload}
XSP050 p050 gon c050 0 sky130_fd_pr__nfet_01v8 W=0.5 L={lu} m=16
XSN050 n050 0 c050 0 sky130_fd_pr__nfet_01v8 W=0.5 L={lu} m=16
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

* one unit and 16 units, source held at the common node
VS050 s050 0 0.9
VD050 d050 0 {vfs}
VG050 g050 gr 0
XU050 d050 g050 s050 0 sky130_fd_pr__nfet_01v8 W=0.5 L={lu}
VDM050 dm050 0 {vfs}
VGM050 gm050 gr 0
XM050 dm050 gm050 s050 0 sky130_fd_pr__nfet_01v8 W=0.5 L={lu} m=16

* segment at the static point, unit switch W 1 um
VP100 p100 0 {vfs}
VN100 n100 0 {vload}
XSP100 p100 gon c100 0 sky130_fd_pr__nfet_01v8 W=1 L={lu} m=16
XSN100 n100 0 c100 0 sky130_fd_pr__nfet_01v8 W=1 L={lu} m=16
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

* one unit and 16 units, source held at the common node
VS100 s100 0 0.9
VD100 d100 0 {vfs}
VG100 g100 gr 0
XU100 d100 g100 s100 0 sky130_fd_pr__nfet_01v8 W=1 L={lu}
VDM100 dm100 0 {vfs}
VGM100 gm100 gr 0
XM100 dm100 gm100 s100 0 sky130_fd_pr__nfet_01v8 W=1 L={lu} m=16

* segment at the static point, unit switch W 2 um
VP200 p200 0 {vfs}
VN200 n200 0 {vload}
XSP200 p200 gon c200 0 sky130_fd_pr__nfet_01v8 W=2 L={lu} m=16
XSN200 n200 0 c200 0 sky130_fd_pr__nfet_01v8 W=2 L={lu} m=16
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

* one unit and 16 units, source held at the common node
VS200 s200 0 0.9
VD200 d200 0 {vfs}
VG200 g200 gr 0
XU200 d200 g200 s200 0 sky130_fd_pr__nfet_01v8 W=2 L={lu}
VDM200 dm200 0 {vfs}
VGM200 gm200 gr 0
XM200 dm200 gm200 s200 0 sky130_fd_pr__nfet_01v8 W=2 L={lu} m=16

.control

* common node of each segment
op
echo common node
let w042_cn_static_v = v(c042)
alter vs042 dc=$&w042_cn_static_v
print w042_cn_static_v
let w050_cn_static_v = v(c050)
alter vs050 dc=$&w050_cn_static_v
print w050_cn_static_v
let w100_cn_static_v = v(c100)
alter vs100 dc=$&w100_cn_static_v
print w100_cn_static_v
let w200_cn_static_v = v(c200)
alter vs200 dc=$&w200_cn_static_v
print w200_cn_static_v

* model cgg, gate at 0
op
echo model cgg, gate off
let w042_cgg_off_model_ff = @m.xu042.msky130_fd_pr__nfet_01v8[cgg]*1e15
let w042_overlap_model_ff = (@m.xu042.msky130_fd_pr__nfet_01v8[cgso] + @m.xu042.msky130_fd_pr__nfet_01v8[cgdo] + @m.xu042.msky130_fd_pr__nfet_01v8[cgbo])*1e15
set cgg_off042 = "$&w042_cgg_off_model_ff"
set overlap042 = "$&w042_overlap_model_ff"
print w042_cgg_off_model_ff w042_overlap_model_ff
let w050_cgg_off_model_ff = @m.xu050.msky130_fd_pr__nfet_01v8[cgg]*1e15
let w050_overlap_model_ff = (@m.xu050.msky130_fd_pr__nfet_01v8[cgso] + @m.xu050.msky130_fd_pr__nfet_01v8[cgdo] + @m.xu050.msky130_fd_pr__nfet_01v8[cgbo])*1e15
set cgg_off050 = "$&w050_cgg_off_model_ff"
set overlap050 = "$&w050_overlap_model_ff"
print w050_cgg_off_model_ff w050_overlap_model_ff
let w100_cgg_off_model_ff = @m.xu100.msky130_fd_pr__nfet_01v8[cgg]*1e15
let w100_overlap_model_ff = (@m.xu100.msky130_fd_pr__nfet_01v8[cgso] + @m.xu100.msky130_fd_pr__nfet_01v8[cgdo] + @m.xu100.msky130_fd_pr__nfet_01v8[cgbo])*1e15
set cgg_off100 = "$&w100_cgg_off_model_ff"
set overlap100 = "$&w100_overlap_model_ff"
print w100_cgg_off_model_ff w100_overlap_model_ff
let w200_cgg_off_model_ff = @m.xu200.msky130_fd_pr__nfet_01v8[cgg]*1e15
let w200_overlap_model_ff = (@m.xu200.msky130_fd_pr__nfet_01v8[cgso] + @m.xu200.msky130_fd_pr__nfet_01v8[cgdo] + @m.xu200.msky130_fd_pr__nfet_01v8[cgbo])*1e15
set cgg_off200 = "$&w200_cgg_off_model_ff"
set overlap200 = "$&w200_overlap_model_ff"
print w200_cgg_off_model_ff w200_overlap_model_ff

* model cgg, gate at vdd
alter vstep dc=$&vdd_gate
op
echo model cgg, gate on
let w042_cgg_on_model_ff = @m.xu042.msky130_fd_pr__nfet_01v8[cgg]*1e15
let w042_iunit_on_ua = -i(vd042)*1e6
set cgg_on042 = "$&w042_cgg_on_model_ff"
print w042_cgg_on_model_ff w042_iunit_on_ua
let w050_cgg_on_model_ff = @m.xu050.msky130_fd_pr__nfet_01v8[cgg]*1e15
let w050_iunit_on_ua = -i(vd050)*1e6
set cgg_on050 = "$&w050_cgg_on_model_ff"
print w050_cgg_on_model_ff w050_iunit_on_ua
let w100_cgg_on_model_ff = @m.xu100.msky130_fd_pr__nfet_01v8[cgg]*1e15
let w100_iunit_on_ua = -i(vd100)*1e6
set cgg_on100 = "$&w100_cgg_on_model_ff"
print w100_cgg_on_model_ff w100_iunit_on_ua
let w200_cgg_on_model_ff = @m.xu200.msky130_fd_pr__nfet_01v8[cgg]*1e15
let w200_iunit_on_ua = -i(vd200)*1e6
set cgg_on200 = "$&w200_cgg_on_model_ff"
print w200_cgg_on_model_ff w200_iunit_on_ua
alter vstep dc=0

* gate charge over the ramp
tran 10p 12n 0 10p
echo gate charge
let vlow = 0.05*vdd_gate
let vhigh = 0.95*vdd_gate

* unit W 0.42 um
let ig042 = -i(vg042)
let igm042 = -i(vgm042)
meas tran q042_all integ ig042 from=1n to=11n
meas tran q042_off integ ig042 from=1n to=1.5n
meas tran q042_on integ ig042 from=10.5n to=11n
meas tran q042_m16 integ igm042 from=1n to=11n
let w042_cg_ramp_ff = q042_all/vdd_gate*1e15
let w042_cg_off_ff = q042_off/vlow*1e15
let w042_cg_on_ff = q042_on/(vdd_gate - vhigh)*1e15
let w042_cg16_ramp_ff = q042_m16/vdd_gate*1e15
let w042_qg_fc = q042_all*1e15
let w042_on_vs_cgg_pct = 100*(w042_cg_on_ff/$cgg_on042 - 1)
let w042_off_vs_cgg_pct = 100*(w042_cg_off_ff/$cgg_off042 - 1)
let w042_on_vs_cgg_overlap_pct = 100*(w042_cg_on_ff/($cgg_on042 + $overlap042) - 1)
let w042_off_vs_cgg_overlap_pct = 100*(w042_cg_off_ff/($cgg_off042 + $overlap042) - 1)
print w042_qg_fc w042_cg_ramp_ff w042_cg_off_ff w042_cg_on_ff w042_cg16_ramp_ff w042_on_vs_cgg_pct w042_off_vs_cgg_pct w042_on_vs_cgg_overlap_pct w042_off_vs_cgg_overlap_pct

* unit W 0.5 um
let ig050 = -i(vg050)
let igm050 = -i(vgm050)
meas tran q050_all integ ig050 from=1n to=11n
meas tran q050_off integ ig050 from=1n to=1.5n
meas tran q050_on integ ig050 from=10.5n to=11n
meas tran q050_m16 integ igm050 from=1n to=11n
let w050_cg_ramp_ff = q050_all/vdd_gate*1e15
let w050_cg_off_ff = q050_off/vlow*1e15
let w050_cg_on_ff = q050_on/(vdd_gate - vhigh)*1e15
let w050_cg16_ramp_ff = q050_m16/vdd_gate*1e15
let w050_qg_fc = q050_all*1e15
let w050_on_vs_cgg_pct = 100*(w050_cg_on_ff/$cgg_on050 - 1)
let w050_off_vs_cgg_pct = 100*(w050_cg_off_ff/$cgg_off050 - 1)
let w050_on_vs_cgg_overlap_pct = 100*(w050_cg_on_ff/($cgg_on050 + $overlap050) - 1)
let w050_off_vs_cgg_overlap_pct = 100*(w050_cg_off_ff/($cgg_off050 + $overlap050) - 1)
print w050_qg_fc w050_cg_ramp_ff w050_cg_off_ff w050_cg_on_ff w050_cg16_ramp_ff w050_on_vs_cgg_pct w050_off_vs_cgg_pct w050_on_vs_cgg_overlap_pct w050_off_vs_cgg_overlap_pct

* unit W 1 um
let ig100 = -i(vg100)
let igm100 = -i(vgm100)
meas tran q100_all integ ig100 from=1n to=11n
meas tran q100_off integ ig100 from=1n to=1.5n
meas tran q100_on integ ig100 from=10.5n to=11n
meas tran q100_m16 integ igm100 from=1n to=11n
let w100_cg_ramp_ff = q100_all/vdd_gate*1e15
let w100_cg_off_ff = q100_off/vlow*1e15
let w100_cg_on_ff = q100_on/(vdd_gate - vhigh)*1e15
let w100_cg16_ramp_ff = q100_m16/vdd_gate*1e15
let w100_qg_fc = q100_all*1e15
let w100_on_vs_cgg_pct = 100*(w100_cg_on_ff/$cgg_on100 - 1)
let w100_off_vs_cgg_pct = 100*(w100_cg_off_ff/$cgg_off100 - 1)
let w100_on_vs_cgg_overlap_pct = 100*(w100_cg_on_ff/($cgg_on100 + $overlap100) - 1)
let w100_off_vs_cgg_overlap_pct = 100*(w100_cg_off_ff/($cgg_off100 + $overlap100) - 1)
print w100_qg_fc w100_cg_ramp_ff w100_cg_off_ff w100_cg_on_ff w100_cg16_ramp_ff w100_on_vs_cgg_pct w100_off_vs_cgg_pct w100_on_vs_cgg_overlap_pct w100_off_vs_cgg_overlap_pct

* unit W 2 um
let ig200 = -i(vg200)
let igm200 = -i(vgm200)
meas tran q200_all integ ig200 from=1n to=11n
meas tran q200_off integ ig200 from=1n to=1.5n
meas tran q200_on integ ig200 from=10.5n to=11n
meas tran q200_m16 integ igm200 from=1n to=11n
let w200_cg_ramp_ff = q200_all/vdd_gate*1e15
let w200_cg_off_ff = q200_off/vlow*1e15
let w200_cg_on_ff = q200_on/(vdd_gate - vhigh)*1e15
let w200_cg16_ramp_ff = q200_m16/vdd_gate*1e15
let w200_qg_fc = q200_all*1e15
let w200_on_vs_cgg_pct = 100*(w200_cg_on_ff/$cgg_on200 - 1)
let w200_off_vs_cgg_pct = 100*(w200_cg_off_ff/$cgg_off200 - 1)
let w200_on_vs_cgg_overlap_pct = 100*(w200_cg_on_ff/($cgg_on200 + $overlap200) - 1)
let w200_off_vs_cgg_overlap_pct = 100*(w200_cg_off_ff/($cgg_off200 + $overlap200) - 1)
print w200_qg_fc w200_cg_ramp_ff w200_cg_off_ff w200_cg_on_ff w200_cg16_ramp_ff w200_on_vs_cgg_pct w200_off_vs_cgg_pct w200_on_vs_cgg_overlap_pct w200_off_vs_cgg_overlap_pct
.endc
.end
