gate_cap: gate charge over vdd of a unit switch and of one gate of logic_cap1
VDD vdd 0 {vdd}
VG g 0 PWL(0 0 1n 0 2n {vdd} 4n {vdd})
VG2 g2 0 PWL(0 0 1n 0 2n {vdd} 4n {vdd})

* one gate of capacitance as drawn in a logic row, extracted
XGATE g vdd 0 logic_cap1

* unit switch with its source at the bench's common node and its drain at 1.75 V
VCN cn 0 0.7
VOP op 0 1.75
XS op g2 cn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15

.control
tran 1p 4n
let q_gate = integ(-i(vg))
let q_switch = integ(-i(vg2))
meas tran qg find q_gate at=3.9n
meas tran qs find q_switch at=3.9n
let logic_gate_ff = 1e15*qg/v(vdd)[0]
let unit_switch_ff = 1e15*qs/v(vdd)[0]
let ratio = logic_gate_ff/unit_switch_ff
print logic_gate_ff unit_switch_ff ratio
.endc
.end
