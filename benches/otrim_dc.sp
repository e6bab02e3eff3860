otrim_dc: offset-trim DAC, all 64 codes with out held at 1.75 V and 1.8 V
.param iu = 4u
.param vcas = 0.35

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

* code index to bit gates, 0 or the corner's vdd
VCODE code 0 0
B5 b5 0 V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
B4 b4 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
B3 b3 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
B2 b2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
B1 b1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
B0 b0 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))

* output held
VOUT out 0 1.75
XDUT out b5 b4 b3 b2 b1 b0 vbn vcn 0 txdac8_otrim

.option klu

.control
set wr_singlescale
set appendwrite
dc vcode 0 63 1
let iout = -i(vout)
wrdata otrim.txt v(out) iout
alter vout dc = 1.8
dc vcode 0 63 1
let iout = -i(vout)
wrdata otrim.txt v(out) iout
.endc
.end
