# MBC's margin at every crossing, attempt 3

The shared feed was cut to 0.57 of its value, to see whether ff_hot_low can reach 50 mV at all.

| corner | M1 margin (V) | MBC margin (V) | gm·RS against 1.7415 |
|---|---|---|---|
| slow_hot | 0.076 | 0.094 | |
| fast_cold | 0.119 | 0.071 | |
| ff_hot_low | -0.038 | 0.046 | -10.44 % |
| ss_hot_low | 0.017 | 0.104 | |
| tt_1v08 | 0.089 | 0.087 | -0.40 % |

Even with M1 38 mV into triode by the estimate, MBC stays under 50 mV at ff_hot_low. In cal the
two printed margins add up to V(icore) - V(s) less twice M1's overdrive estimate, plus the drain
offset between M1 and MB. That sum is 33 mV at ff_hot_low, 125 mV at ss_hot_low and at least
173 mV elsewhere, and lowering vcas shrinks it further as M1's gm falls. The position of vcas
only splits the sum, so the row needs a change in lna_core: a mirror in which MBC's drain is not
MB's gate, a wider M1, or a judgement of MBC against its own saturation voltage (87 mV at
ff_hot_low by the model's own vdsat on one extracted finger, a probe not kept).

Scratch runs as in attempt 1, not kept.
