# Gradient study of the placement orders

This study shows you which placement order cancels which gradient in the 16 x 16 array of txdac8.
For each order, the array study command places the 255 units and the spare as the array unary
command does, at the pitch of isrc_cas (8.86 x 4.04 um). It gives every unit a current of 1 plus a
gradient and adds the units of each segment. From the 256 output levels it then computes INL and
DNL in LSB, with the LSB taken between codes 0 and 255 (end-point fit). No transistor is simulated,
so the study isolates the placement. You rerun it with

    make study

which runs

    target/release/eisen-loom array study --rows 16 --cols 16 --cell isrc_cas

It applies four gradients, each a function of the place centre (x, y) taken from the array centre.

| gradient | unit current |
|---|---|
| x | linear in x |
| y | linear in y |
| diagonal | linear along the line from the lower left place to the upper right one |
| bowl | x^2 + y^2, lowest at the centre |

Each gradient spreads 1 % of the unit current from its lowest place to its highest. The guide Unary
current-source arrays (doc/tiler.md), section Placement orders, tells you how each order walks the
places.

## Results

Run `make study` at commit 743ce14, 2026-12-21. Each figure is the largest magnitude over all
codes, and "at code" is where it occurs (for DNL, the code that the step reaches).

| order | gradient | INL (LSB) | at code | DNL (LSB) | at code |
|---|---|---|---|---|---|
| row | x | 0.0211 | 8 | 0.0375 | 72 |
| row | y | 0.3371 | 128 | 0.1542 | 16 |
| row | diagonal | 0.0665 | 136 | 0.0302 | 136 |
| row | bowl | 0.0494 | 59 | 0.0212 | 144 |
| abab | x | 0.1184 | 144 | 0.0713 | 128 |
| abab | y | 0.0445 | 143 | 0.0514 | 240 |
| abab | diagonal | 0.0982 | 144 | 0.0663 | 128 |
| abab | bowl | 0.1760 | 108 | 0.0463 | 160 |
| abba | x | 0.0721 | 71 | 0.0395 | 112 |
| abba | y | 0.0470 | 240 | 0.0514 | 240 |
| abba | diagonal | 0.0629 | 79 | 0.0411 | 112 |
| abba | bowl | 0.0718 | 92 | 0.0395 | 144 |
| cc | x | 0.0050 | 1 | 0.0050 | 76 |
| cc | y | 0.0003 | 1 | 0.0003 | 28 |
| cc | diagonal | 0.0040 | 254 | 0.0041 | 68 |
| cc | bowl | 0.0749 | 99 | 0.0332 | 136 |
| q2-walk | x | 0.0030 | 254 | 0.0030 | 66 |
| q2-walk | y | 0.0023 | 1 | 0.0023 | 92 |
| q2-walk | diagonal | 0.0021 | 1 | 0.0021 | 74 |
| q2-walk | bowl | 0.0045 | 224 | 0.0051 | 224 |

You read the table order by order.

- row puts each unary segment in one row. A gradient along y then grows from segment to segment,
  and the INL bows to a third of an LSB at mid-scale. Along x every row has the same sum, and only
  the binary bits in the top row are left with an error.
- abab and abba spread each segment across the array, but 19 segments do not fit the 16 places of
  a row evenly, so the spread follows a slant. They do better than row along y and worse along x
  and under the bowl.
- cc cancels every linear gradient inside each segment. What is left, at most 0.005 LSB, is bit 0,
  a single unit that cannot be centred. The bowl is not cancelled, since a place and its mirror
  through the centre carry the same bowl error.
- q2-walk cancels the linear gradients as cc does and also balances the bowl between segments, so
  its bowl INL is 17 times smaller than that of cc.

The 1 % of these gradients is a test size, not a measured figure of the kit. The INL scales with
it, so if you expect a gradient of 0.1 %, you take a tenth of each figure.

## Check against a hand calculation

You can check the row order under the y gradient by hand. Unary segment k fills row k - 1, and the
binary bits fill row 15. The units of row r carry 1 + 0.01 r / 15. With m unary segments on and the
binary code j, the output is

    I(16 m + j) = 16 m + a m (m - 1) / 2 + 1.01 j,   a = 16 x 0.01 / 15

Full scale I(255) = 240 + 105 a + 15.15 = 256.27, so the LSB is 256.27 / 255 = 1.00498. At mid-scale
I(128) = 128 + 28 a = 128.2987, which is 127.6629 LSB, an INL of -0.3371 LSB. The first unary step
is I(16) - I(15) = 16 - 15.15 = 0.85, a DNL of 0.85 / 1.00498 - 1 = -0.1542 LSB. Both agree with
the table to every printed digit. The test
`row_order_under_a_y_gradient_matches_the_hand_calculation` in tests/tiler.rs holds the study to
this formula at all 256 codes within 1e-9 LSB.
