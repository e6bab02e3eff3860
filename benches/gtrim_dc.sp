gtrim_dc: tap voltages of string32_base234, 1 uA from t31 to bot
.include $ROOT/build/string32_base234/string32_base234.design.spice
.param iref = 1u

IREF 0 t31 {iref}
XDUT t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 0 0 string32_base234

* design resistance at the corner
BDESIGN rdesign 0 V = design_units*design_unit_ohm(temper)

.control
op

* tap voltages
let vt = vector(32)
let k = 0
while k lt 32
  let vt[k] = v(t$&k)
  let k = k + 1
end

* steps and gains
let steps = vt[1,31] - vt[0,30]
let step_mean = mean(steps)
let step_min_rel = vecmin(steps)/step_mean
* Divide by v(t16), 250 units up, so that code k has gain v(tk)/v(t16)
let step_max_pct = 100*vecmax(steps)/v(t16)
let gain_0 = v(t0)/v(t16)
let gain_31 = v(t31)/v(t16)

* total resistance
let r_total_kohm = v(t31)/@iref[dc]/1e3
let r_design_kohm = v(rdesign)/1e3
let r_err_pct = 100*(r_total_kohm/r_design_kohm - 1)
print step_min_rel step_max_pct gain_0 gain_31 r_total_kohm r_design_kohm r_err_pct
.endc
.end
