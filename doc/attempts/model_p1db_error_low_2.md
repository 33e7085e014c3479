# model_p1db_error_low, attempt 2

The clamp now starts at v_0, where the drain's current crosses zero (0.39 V in low gain), and
fits v_k = 63 mV there. M1's gm comes from the current that leaves its source, and the drain
takes a share of it through a pole, fitted as 0.995 and 8.9 ps in high gain and 0.247 and
5.4 ps in low gain at typical, the rest going to the AC ground.

The source's shunt still held the part of M1's current that the cascode sends to ground, 277 fF
at typical, which the model now also returned itself.

| corner | model minus transistors, low gain (dB) | high gain (dB) |
|---|---|---|
| typical | +1.47 | +1.05 |
| slow_cold | +0.72 | +1.05 |

Scratch runs of `signoff sim signoff/carrier_lna.toml model --corner typical,slow_cold` on the
working tree before commit a8cccc2, not kept.
