dff_tran: logic_dff clocked at 50 MHz through 16 data bits, q and qb each loaded by a logic_inv1
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)

* d changes on the falling clock edge, 10 ns before the rising edge that captures it
VD d 0 PWL(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0
+ 140n 0 140.1n {vdd} 200n {vdd} 200.1n 0 260n 0 260.1n {vdd} 280n {vdd} 280.1n 0 300n 0 300.1n {vdd})

XDUT d clk q qb vdd 0 logic_dff
XLOAD q qn vdd 0 logic_inv1
XLOADB qb qbn vdd 0 logic_inv1

.control
tran 10p 330n 0 20p
let half = 0.5*v(vdd)[0]

* captured bits, sampled 0.2 ns before the next rising edge
compose expected values 0 1 1 0 1 0 0 1 1 1 0 0 0 1 0 1
let capture_errors = 0
let j = 0
while j < 16
  let at = 29.8e-9 + 20e-9*j
  meas tran qs find v(q) at=$&at
  meas tran qbs find v(qb) at=$&at
  let got = qs gt half
  let got_b = qbs gt half
  if got ne expected[j] or got_b eq expected[j]
    let capture_errors = capture_errors + 1
  end
  let j = j + 1
end

* clock to q and to qb at every edge where they change, both ways
let clk_q_rise_ns = 0
let clk_q_fall_ns = 0
let j = 1
while j < 16
  let start = 10e-9 + 20e-9*j - 1e-9
  if expected[j] ne expected[j - 1]
    if expected[j] eq 1
      meas tran delay trig v(clk) val=$&half rise=1 td=$&start targ v(q) val=$&half rise=1 td=$&start
      meas tran delay_b trig v(clk) val=$&half rise=1 td=$&start targ v(qb) val=$&half fall=1 td=$&start
    else
      meas tran delay trig v(clk) val=$&half rise=1 td=$&start targ v(q) val=$&half fall=1 td=$&start
      meas tran delay_b trig v(clk) val=$&half rise=1 td=$&start targ v(qb) val=$&half rise=1 td=$&start
    end
    let rising = delay
    let falling = delay_b
    if expected[j] eq 0
      let rising = delay_b
      let falling = delay
    end
    if rising*1e9 gt clk_q_rise_ns
      let clk_q_rise_ns = rising*1e9
    end
    if falling*1e9 gt clk_q_fall_ns
      let clk_q_fall_ns = falling*1e9
    end
  end
  let j = j + 1
end
let clk_q_ns = clk_q_rise_ns
if clk_q_fall_ns gt clk_q_ns
  let clk_q_ns = clk_q_fall_ns
end
print capture_errors clk_q_ns clk_q_rise_ns clk_q_fall_ns
.endc
.end
