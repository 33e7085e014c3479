# model_p1db_error_low, attempt 1

The low-gain model took every parameter from the core's low-gain blocks, with M1's gate
network and channel law from high gain, the share of the drain's current at 5 GHz (low gain
against high gain, as a real factor) and the cascodes' own drain noise. The drain's knee was
fitted to the low-gain drain sweeps with the high-gain clamp 1 - exp(-vd / v_k).

In low gain M3 holds x, so the drain's current reverses below about 0.4 V, and v_k ran to its
1 V bound. The model's clamp then took the current down long before the drain's swing reached
its knee.

| corner | model minus transistors (dB) |
|---|---|
| typical | -1.38 |

Scratch run of `signoff sim signoff/carrier_lna.toml model --corner typical` on the merged
netlist with Ld at 2.78 nH, on the working tree before commit a8cccc2, not kept.
