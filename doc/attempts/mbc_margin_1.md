# MBC's margin at every crossing, attempt 1

The three cascode stacks (vcas in carrier_lna, vcash and vcasl in lna_core) share one feed, a
PMOS copy of the DAC's cascode current. The feed was cut to 0.86 of its value, which lowers
vcas and moves headroom from M1 to MBC. vcash and vcasl come from copies of the same stack, so
the feed is the only bias adjustment that keeps them equal to vcas and the low-gain split where
it is.

| corner | M1 margin (V) | MBC margin (V) | gm·RS against 1.7415 |
|---|---|---|---|
| typical | 0.146 | 0.039 | +0.98 % |
| tt_1v32 | 0.158 | 0.034 | |

MBC stayed under 50 mV at typical and at 1.32 V, so the cut was not enough.

Scratch runs of `signoff sim` with benches/cal.sp and print lines added, on the working tree
of commit cf11d56 (the package frame's first cut), not kept.
