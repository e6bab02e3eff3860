# txdac8: the switch interface between txdac8_dig and txdac8_core

The one table of which switch index carries which weight. txdac8_dig drives it, txdac8_core is
drawn to it, and every bench and comparison that sets a code uses it; none of them keeps an order of
its own. (Second review of the plan, case 1: the plan listed the binary bits as "8, 4, 2, 1" and the
ports as `sw18 ... sw0` without saying which index is which weight, so a reversed or swapped binary
order in one cell could pass every binding row.) The cells are not built yet; this is the rule
their descriptions take.

| index | driven from | segment | weight (Iu) | unit transistors |
|---|---|---|---|---|
| sw0 | d0 | binary bit 0 | 1 | 1 |
| sw1 | d1 | binary bit 1 | 2 | 2 (exactly two; architecture 2.1) |
| sw2 | d2 | binary bit 2 | 4 | 4 |
| sw3 | d3 | binary bit 3 | 8 | 8 |
| sw(3+k), k = 1 .. 15 | thermometer t_k of d[7:4]: t_k = 1 when d[7:4] >= k | unary segment k | 16 | 16 |

- The weights add up to 1 + 2 + 4 + 8 + 15 * 16 = 255 Iu.
- `swk` high steers segment k to `outp`, `swbk` (its complement) to `outn`; so code 0xFF puts all
  255 Iu on `outp`, and Id(code) = (2 code - 255) Iu as the specification defines.
- Port order stays that of the specification: `sw18 ... sw0 swb18 ... swb0` on txdac8_core.

What the cells' benches take from it (with txdac8_core and txdac8_dig):
- bench dig compares each of the 19 outputs with this table's pattern for the code.
- bench dc sets codes on the core's 38 gate ports through this table, and the split comparison (the
  whole txdac8 in transient against txdac8_core at DC) holds, besides 0x00, 0x7F, 0x80 and 0xFF, the
  codes 0x01, 0x02, 0x04 and 0x08 (each binary bit alone: a reversed or swapped binary order moves
  them by up to 7 LSB) and 0x10, 0x20, ..., 0xF0 (every unary step), within 0.05 LSB, gating CI.
