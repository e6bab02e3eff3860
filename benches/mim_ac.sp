mim_ac: capacitance of mim from top to bot at 1 MHz
.include $ROOT/build/mim/mim.design.spice

VTOP top 0 dc 0 ac 1
XDUT top 0 mim

* capacitance that the generator designed for at this corner, in pF
VDESIGN cdesign 0 dc 0 ac {1e12*design_c}

.control
ac lin 1 1meg 1meg
let c_design_pf = real(v(cdesign))
let c_pf = 1e12*imag(-i(vtop))/(2*pi*1e6)
let c_err_pct = 100*(c_pf/c_design_pf - 1)
print c_pf c_design_pf c_err_pct
.endc
.end
