# MBC's margin at every crossing, attempt 2

The shared feed of the three cascode stacks was cut to 0.71 of its value (the cascode copies at
20 um and ten fingers).

| corner | M1 margin (V) | MBC margin (V) | gm·RS against 1.7415 |
|---|---|---|---|
| slow_hot | 0.089 | 0.083 | -2.32 % |
| fast_cold | 0.141 | 0.051 | +0.36 % |
| ff_hot_low | -0.007 | 0.027 | -8.42 % |
| ss_hot_low | 0.028 | 0.095 | -6.73 % |
| ff_cold_high | 0.161 | 0.051 | +3.29 % |

MBC reached 50 to 95 mV everywhere but ff_hot_low, where M1 left saturation by the same
estimate and gm·RS fell from -6.1 to -8.4 %, and M1's margin at ss_hot_low fell from 41 to
28 mV. The feed was kept.

Scratch runs as in attempt 1, not kept.
