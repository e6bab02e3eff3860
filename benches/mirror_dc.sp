mirror_dc: ratio of mirror_1to4
.param iin = 4u
* tighten tolerances: rout is a difference over 20 mV
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

IIN 0 in {iin}
VOUT out step {vdd/2}
VSTEP step 0 0
XDUT in out 0 mirror_1to4

* out at vdd/2 and 10 mV either side
.dc VSTEP -0.01 0.01 0.01

.control
run
let iout = -i(vout)
let ratio = iout[1]/4u
let ratio_err_pct = 100*(ratio/4 - 1)
let iout_ua = iout[1]*1e6
let vin_v = v(in)[1]
let vout_v = v(out)[1]
let rout_mohm = (v(out)[2] - v(out)[0])/(iout[2] - iout[0])/1e6
print ratio ratio_err_pct iout_ua vin_v vout_v rout_mohm
.endc
.end
