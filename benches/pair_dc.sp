pair_dc: input offset of pair
.param itail = 10u
.param vcm = 0.2
.param gain = 1e8

* tail from vdd, drains held at 0 V
ITAIL vdd s {itail}
VDD vdd 0 {vdd}
VGA ga 0 {vcm}
VDA da 0 0
VDB db 0 0

* gb moves until both drains carry the same current
BGB gb 0 V = {vcm} - {gain}*(i(vda) - i(vdb))
XDUT da db ga gb s vdd pair

.control
op
let vos_mv = (v(gb) - v(ga))*1e3
let ia_ua = i(vda)*1e6
let ib_ua = i(vdb)*1e6
let vs_v = v(s)
print vos_mv ia_ua ib_ua vs_v
.endc
.end
