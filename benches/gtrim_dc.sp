gtrim_dc: tap voltages of string32_base234, 1 uA from t31 to bot
.include $ROOT/build/string32_base234/string32_base234.design.spice
.param iref = 1u

IREF 0 t31 {iref}
XDUT t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 0 0 string32_base234

* resistance that the generator designed for, at this corner
BDESIGN rdesign 0 V = design_units*design_unit_ohm(temper)

.control
op
let vt = vector(32)
let vt[0] = v(t0)
let vt[1] = v(t1)
let vt[2] = v(t2)
let vt[3] = v(t3)
let vt[4] = v(t4)
let vt[5] = v(t5)
let vt[6] = v(t6)
let vt[7] = v(t7)
let vt[8] = v(t8)
let vt[9] = v(t9)
let vt[10] = v(t10)
let vt[11] = v(t11)
let vt[12] = v(t12)
let vt[13] = v(t13)
let vt[14] = v(t14)
let vt[15] = v(t15)
let vt[16] = v(t16)
let vt[17] = v(t17)
let vt[18] = v(t18)
let vt[19] = v(t19)
let vt[20] = v(t20)
let vt[21] = v(t21)
let vt[22] = v(t22)
let vt[23] = v(t23)
let vt[24] = v(t24)
let vt[25] = v(t25)
let vt[26] = v(t26)
let vt[27] = v(t27)
let vt[28] = v(t28)
let vt[29] = v(t29)
let vt[30] = v(t30)
let vt[31] = v(t31)
let steps = vt[1,31] - vt[0,30]
let step_mean = mean(steps)
let step_min_rel = vecmin(steps)/step_mean
* t16 sits 250 units up: the gain of code k is v(tk)/v(t16)
let step_max_pct = 100*vecmax(steps)/v(t16)
let gain_0 = v(t0)/v(t16)
let gain_31 = v(t31)/v(t16)
let r_total_kohm = v(t31)/@iref[dc]/1e3
let r_design_kohm = v(rdesign)/1e3
let r_err_pct = 100*(r_total_kohm/r_design_kohm - 1)
print step_min_rel step_max_pct gain_0 gain_31 r_total_kohm r_design_kohm r_err_pct
.endc
.end
