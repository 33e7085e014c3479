# model_p1db_error_low, attempt 3

The source's shunt is taken less the model's own return past the cascode (23 fF against
277 fF at typical). High gain then agrees within 0.25 dB at every corner, and low gain is still
late.

| corner | model minus transistors, low gain (dB) | high gain (dB) |
|---|---|---|
| typical | +1.22 | -0.02 |
| slow_hot | +0.62 | +0.15 |
| fast_cold | +1.89 | -0.22 |
| slow_cold | +1.07 | +0.07 |

The low-gain compression is soft. At -10 dBm and typical the transistors have lost 0.99 dB and
the model 0.79 dB, so 0.2 dB between the curves moves the 1 dB point by 1.2 dB. The model's
small-signal S21 in low gain is 0.64 to 0.90 dB above the transistors', against 0.31 to 0.40 dB
in high gain, and the gate swing near the low-gain P1dB runs past the 0.45 V either side of the
bias over which M1's law is fitted. Neither was followed further.

Scratch runs of `signoff sim signoff/carrier_lna.toml model` at each corner on the working tree
that became commit a8cccc2, not kept; run G of the design notes gives the figures that stand.
