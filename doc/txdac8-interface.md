# txdac8 switch interface

txdac8_dig drives the 19 switch pairs of txdac8_core through the ports `sw18 ... sw0` and
`swb18 ... swb0`. This table tells you which index carries which weight. Both cells are drawn to
it, and every bench and comparison that sets a code takes it, so none of them keeps an order of its
own. If you set a code in a new bench, you take it from this table too. In the compiler the table
is src/dac/interface.rs, which txdac8_dig's netlist and layout and bench dig take. txdac8_dig is
built; txdac8_core is not yet.

| index | driven from | segment | weight (Iu) | unit transistors |
|---|---|---|---|---|
| sw0 | d0 | binary bit 0 | 1 | 1 |
| sw1 | d1 | binary bit 1 | 2 | exactly 2 |
| sw2 | d2 | binary bit 2 | 4 | 4 |
| sw3 | d3 | binary bit 3 | 8 | 8 |
| sw(3+k), k from 1 to 15 | thermometer t_k of d[7:4], high when d[7:4] >= k | unary segment k | 16 | 16 |

The weights add up to 1 + 2 + 4 + 8 + 15 x 16 = 255 Iu. With `swk` high, the segment of index k
flows into `outp`, and with its complement `swbk` high into `outn`. Code 0xFF therefore puts all
255 Iu on `outp`, and Id(code) = (2 code - 255) Iu. When you instance txdac8_core, you connect its
switch ports in the order `sw18 ... sw0 swb18 ... swb0`. The outputs `u15 ... u1 b3 ... b0` of
array16x16 come in the same order and meet `sw18 ... sw0` (the guide Unary current-source arrays,
doc/tiler.md, section Ports).

## What the benches take from it

| bench | use of the table |
|---|---|
| dig | compares each of the 19 outputs with the table's pattern for the code |
| dc | sets codes on the core's 38 gate ports through the table |
| split comparison | holds the whole txdac8 in transient against txdac8_core at DC at 0x00, 0x7F, 0x80, 0xFF, at 0x01, 0x02, 0x04 and 0x08 (each binary bit alone, which a reversed or swapped binary order moves by up to 7 LSB) and at 0x10, 0x20 up to 0xF0 (every unary step), within 0.05 LSB |
