array_dc: unit currents of array4x4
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
VU15 u15 0 {vsw}
VU14 u14 0 {vsw}
VU13 u13 0 {vsw}
VU12 u12 0 {vsw}
VU11 u11 0 {vsw}
VU10 u10 0 {vsw}
VU9 u9 0 {vsw}
VU8 u8 0 {vsw}
VU7 u7 0 {vsw}
VU6 u6 0 {vsw}
VU5 u5 0 {vsw}
VU4 u4 0 {vsw}
VU3 u3 0 {vsw}
VU2 u2 0 {vsw}
VU1 u1 0 {vsw}
XDUT u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 vbn vcn 0 array4x4

.control
op
let i1 = -i(vu1)*1e6
let i2 = -i(vu2)*1e6
let i3 = -i(vu3)*1e6
let i4 = -i(vu4)*1e6
let i5 = -i(vu5)*1e6
let i6 = -i(vu6)*1e6
let i7 = -i(vu7)*1e6
let i8 = -i(vu8)*1e6
let i9 = -i(vu9)*1e6
let i10 = -i(vu10)*1e6
let i11 = -i(vu11)*1e6
let i12 = -i(vu12)*1e6
let i13 = -i(vu13)*1e6
let i14 = -i(vu14)*1e6
let i15 = -i(vu15)*1e6
let mean_ua = (i1 + i2 + i3 + i4 + i5 + i6 + i7 + i8 + i9 + i10 + i11 + i12 + i13 + i14 + i15)/15

* largest deviation of a unit from the mean
let dev_max_pct = 0
let dev = 100*abs(i1/mean_ua - 1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let dev = 100*abs(i2/mean_ua - 1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let dev = 100*abs(i3/mean_ua - 1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let dev = 100*abs(i4/mean_ua - 1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let dev = 100*abs(i5/mean_ua - 1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let dev = 100*abs(i6/mean_ua - 1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let dev = 100*abs(i7/mean_ua - 1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let dev = 100*abs(i8/mean_ua - 1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let dev = 100*abs(i9/mean_ua - 1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let dev = 100*abs(i10/mean_ua - 1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let dev = 100*abs(i11/mean_ua - 1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let dev = 100*abs(i12/mean_ua - 1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let dev = 100*abs(i13/mean_ua - 1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let dev = 100*abs(i14/mean_ua - 1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let dev = 100*abs(i15/mean_ua - 1)
if dev > dev_max_pct
  let dev_max_pct = dev
end
let iu_ua = i1
let vbn_v = v(vbn)
print iu_ua mean_ua dev_max_pct vbn_v
print i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15
.endc
.end
