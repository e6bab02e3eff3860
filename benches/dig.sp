dig: txdac8_dig clocked at 50 MHz through 18 codes
.include $ROOT/build/txdac8_dig/txdac8_dig.design.spice

VDD vdd 0 {vdd}
XDUT clk d7 d6 d5 d4 d3 d2 d1 d0
+ sw18 sw17 sw16 sw15 sw14 sw13 sw12 sw11 sw10 sw9 sw8 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+ swb18 swb17 swb16 swb15 swb14 swb13 swb12 swb11 swb10 swb9 swb8 swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0
+ vdd 0 txdac8_dig

* KLU solver: half the time of the default sparse one, the same figures
* trtol=1: lets the error control resolve the edges; the default 7 reads the crossing 40 mV low
.options klu trtol=1

.control
set wr_singlescale
set wr_vecnames
tran 200p 370n 0 2n
wrdata dig.txt v(clk) v(sw18) v(sw17) v(sw16) v(sw15) v(sw14) v(sw13) v(sw12) v(sw11) v(sw10) v(sw9) v(sw8) v(sw7) v(sw6) v(sw5) v(sw4) v(sw3) v(sw2) v(sw1) v(sw0) v(swb18) v(swb17) v(swb16) v(swb15) v(swb14) v(swb13) v(swb12) v(swb11) v(swb10) v(swb9) v(swb8) v(swb7) v(swb6) v(swb5) v(swb4) v(swb3) v(swb2) v(swb1) v(swb0)
.endc
.end
