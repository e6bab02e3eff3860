array16_dc: segment currents of array16x16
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

* every output held at the switch node
Vu15 u15 0 {vsw}
Vu14 u14 0 {vsw}
Vu13 u13 0 {vsw}
Vu12 u12 0 {vsw}
Vu11 u11 0 {vsw}
Vu10 u10 0 {vsw}
Vu9 u9 0 {vsw}
Vu8 u8 0 {vsw}
Vu7 u7 0 {vsw}
Vu6 u6 0 {vsw}
Vu5 u5 0 {vsw}
Vu4 u4 0 {vsw}
Vu3 u3 0 {vsw}
Vu2 u2 0 {vsw}
Vu1 u1 0 {vsw}
Vb3 b3 0 {vsw}
Vb2 b2 0 {vsw}
Vb1 b1 0 {vsw}
Vb0 b0 0 {vsw}
XDUT u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 b3 b2 b1 b0 vbn vcn 0 array16x16

.control
op
let total = -i(vu15) + -i(vu14) + -i(vu13) + -i(vu12) + -i(vu11) + -i(vu10) + -i(vu9) + -i(vu8) + -i(vu7) + -i(vu6) + -i(vu5) + -i(vu4) + -i(vu3) + -i(vu2) + -i(vu1) + -i(vb3) + -i(vb2) + -i(vb1) + -i(vb0)
let per_unit = total/255

* deviation of each segment from its weight times the mean unit, largest first
let dev_max_pct = 0
let d_u15 = 100*(-i(vu15)/(16*per_unit) - 1)
let dev = abs(d_u15)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_u14 = 100*(-i(vu14)/(16*per_unit) - 1)
let dev = abs(d_u14)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_u13 = 100*(-i(vu13)/(16*per_unit) - 1)
let dev = abs(d_u13)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_u12 = 100*(-i(vu12)/(16*per_unit) - 1)
let dev = abs(d_u12)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_u11 = 100*(-i(vu11)/(16*per_unit) - 1)
let dev = abs(d_u11)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_u10 = 100*(-i(vu10)/(16*per_unit) - 1)
let dev = abs(d_u10)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_u9 = 100*(-i(vu9)/(16*per_unit) - 1)
let dev = abs(d_u9)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_u8 = 100*(-i(vu8)/(16*per_unit) - 1)
let dev = abs(d_u8)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_u7 = 100*(-i(vu7)/(16*per_unit) - 1)
let dev = abs(d_u7)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_u6 = 100*(-i(vu6)/(16*per_unit) - 1)
let dev = abs(d_u6)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_u5 = 100*(-i(vu5)/(16*per_unit) - 1)
let dev = abs(d_u5)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_u4 = 100*(-i(vu4)/(16*per_unit) - 1)
let dev = abs(d_u4)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_u3 = 100*(-i(vu3)/(16*per_unit) - 1)
let dev = abs(d_u3)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_u2 = 100*(-i(vu2)/(16*per_unit) - 1)
let dev = abs(d_u2)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_u1 = 100*(-i(vu1)/(16*per_unit) - 1)
let dev = abs(d_u1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_b3 = 100*(-i(vb3)/(8*per_unit) - 1)
let dev = abs(d_b3)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_b2 = 100*(-i(vb2)/(4*per_unit) - 1)
let dev = abs(d_b2)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_b1 = 100*(-i(vb1)/(2*per_unit) - 1)
let dev = abs(d_b1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let d_b0 = 100*(-i(vb0)/(1*per_unit) - 1)
let dev = abs(d_b0)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let per_unit_ua = per_unit*1e6
print per_unit_ua dev_max_pct
print d_u15 d_u14 d_u13 d_u12 d_u11 d_u10 d_u9 d_u8 d_u7 d_u6 d_u5 d_u4 d_u3 d_u2 d_u1 d_b3 d_b2 d_b1 d_b0
.endc
.end
