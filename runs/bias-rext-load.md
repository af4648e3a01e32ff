# Bias block bench against REXT load, second architecture

Run by hand with `make bias CORNER_LIBS="..." TEMP=... BIAS_PARAMS="vdd=1.08 crext=..."`
on the redesigned bias cells, REXT 1.24 kohm. The ripple is the peak-to-peak
of the replica current over the last 2 us, at a largest time step of 0.39 ns
in that window.

| corner | REXT capacitance | core current (mA) | REXT current (uA) | core settling after ramp (us) | ripple (%) |
|---|---|---|---|---|---|
| ss_cold (mos_ss, res_wcs, cap_wcs, -40 C, 1.08 V) | 1 pF | 3.117 | 79.5 | 2.98 | 0 |
| ss_cold | 5 pF | 3.117 | 79.5 | 2.98 | 0 |
| ss_cold | 20 pF | 3.117 | 79.5 | 2.96 | 0 |
| ff_hot_lowv (mos_ff, res_bcs, cap_bcs, 85 C, 1.08 V) | 1 pF | 3.860 | 94.9 | 0 | 0 |
| ff_hot_lowv | 5 pF | 3.860 | 94.9 | 0 | 0 |
| ff_hot_lowv | 20 pF | 3.860 | 94.9 | 0 | 0 |

Headroom at ss_cold and 1.08 V from the same run: pg 0.394 V, K device
drain 0.234 V over 0.099 V on REXT, unit device drain 0.199 V, vcas 0.968 V,
input device drain 0.337 V.

With REXT shorted (`make bias BIAS_PARAMS="rext=1"`, 1 ohm, tt, 27 C,
1.2 V) the replica current is 1979 uA against 627 uA at 1.24 kohm, 3.2
times nominal, and the core draws 11.18 mA a half against 3.60 mA. The bias
block itself then draws 2.63 mA against 0.83 mA.
