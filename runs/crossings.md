# Crossings of the specification's ranges

Each block's shortest bench was run once, outside CI, where the ranges of
the specification cross: slow transistors cold and fast transistors hot,
each at 1.08 and 1.32 V, and the passives crossed against the transistors
(ss with res and cap bcs, ff with wcs) at both ends of temperature. Nothing
stopped working and no row was missed, so no case was added as a row.

## Bias cells (bias block bench)

`make bias CORNER_LIBS="LIBS" TEMP=T BIAS_PARAMS="vdd=V"`, with LIBS
mos_ss res_typ cap_typ (ss_typ), mos_ff res_typ cap_typ (ff_typ),
mos_ss res_bcs cap_bcs (ss_bcs) and mos_ff res_wcs cap_wcs (ff_wcs). The
bench loads bias_gm and bias_dist with the core's own leaf cells and REXT
1.24 kohm with 5 pF. The input drain must stay at least 0.25 V.

| crossing | supply | core current (mA) | bias supply current (mA) | input drain (V) | vcas (V) | K drain (V) | unit drain (V) | supply settling (us) | core settling (us) | ripple (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_typ_cold | 1.08 V | 3.119 | 0.733 | 0.314 | 0.943 | 0.219 | 0.184 | 0.000 | 1.892 | 0.000 |
| ss_typ_cold | 1.32 V | 3.190 | 0.744 | 0.347 | 0.971 | 0.232 | 0.185 | 0.000 | 0.831 | 0.000 |
| ff_typ_hot | 1.08 V | 3.894 | 0.883 | 0.399 | 0.877 | 0.226 | 0.155 | 0.000 | 0.000 | 0.000 |
| ff_typ_hot | 1.32 V | 4.018 | 0.897 | 0.431 | 0.900 | 0.240 | 0.157 | 0.000 | 0.000 | 0.000 |
| ss_bcs_cold | 1.08 V | 3.120 | 0.734 | 0.291 | 0.917 | 0.204 | 0.168 | 0.000 | 0.894 | 0.000 |
| ss_bcs_cold | 1.32 V | 3.192 | 0.745 | 0.320 | 0.942 | 0.216 | 0.169 | 0.000 | 0.000 | 0.000 |
| ss_bcs_hot | 1.08 V | 3.846 | 0.894 | 0.356 | 0.940 | 0.211 | 0.154 | 0.000 | 0.000 | 0.000 |
| ss_bcs_hot | 1.32 V | 3.966 | 0.912 | 0.391 | 0.969 | 0.227 | 0.156 | 0.000 | 0.000 | 0.000 |
| ff_wcs_cold | 1.08 V | 3.149 | 0.733 | 0.355 | 0.884 | 0.232 | 0.189 | 0.000 | 1.647 | 0.000 |
| ff_wcs_cold | 1.32 V | 3.219 | 0.742 | 0.388 | 0.910 | 0.243 | 0.190 | 0.000 | 0.808 | 0.000 |
| ff_wcs_hot | 1.08 V | 3.934 | 0.885 | 0.429 | 0.912 | 0.245 | 0.173 | 0.000 | 0.000 | 0.000 |
| ff_wcs_hot | 1.32 V | 4.068 | 0.898 | 0.464 | 0.939 | 0.259 | 0.175 | 0.000 | 0.000 | 0.000 |

## Core (ac bench)

With the drawn core extracted. ss_only and ff_only are the transistor
corners with typical passives from runs/spread.toml.

| crossing | temperature | supply | high-range gain (dB) | low-range gain (dB) | step (dB) | S11 high / low (dB) |
|---|---|---|---|---|---|---|
| ss_only | -40.0 C | 1.08 V | 17.933 | 9.3852 | 8.5474 | -22.201 / -19.262 |
| ss_only | -40.0 C | 1.32 V | 18.026 | 9.4654 | 8.5606 | -22.547 / -19.819 |
| ff_only | 85.0 C | 1.08 V | 17.7 | 9.2115 | 8.4887 | -20.74 / -16.991 |
| ff_only | 85.0 C | 1.32 V | 17.878 | 9.3708 | 8.5074 | -20.985 / -17.494 |
| ss_hot_fastpass | -40.0 C | 1.08 V | 17.785 | 9.1979 | 8.5871 | -20.557 / -18.343 |
| ss_hot_fastpass | -40.0 C | 1.32 V | 17.887 | 9.2989 | 8.5878 | -20.922 / -18.839 |
| ss_hot_fastpass | 85.0 C | 1.08 V | 17.676 | 9.0082 | 8.6677 | -16.307 / -14.221 |
| ss_hot_fastpass | 85.0 C | 1.32 V | 17.822 | 9.1656 | 8.6561 | -16.562 / -14.607 |
| ff_cold_slowpass | -40.0 C | 1.08 V | 17.357 | 8.9443 | 8.4131 | -17.51 / -19.709 |
| ff_cold_slowpass | -40.0 C | 1.32 V | 17.427 | 8.9804 | 8.4469 | -17.341 / -19.339 |
| ff_cold_slowpass | 85.0 C | 1.08 V | 17.606 | 9.2038 | 8.4019 | -21.991 / -17.488 |
| ff_cold_slowpass | 85.0 C | 1.32 V | 17.798 | 9.3619 | 8.4363 | -22.359 / -18.086 |

    signoff sim runs/spread.toml ac --corner ss_only --at temp=-40 --at vdd=1.08,1.32 --samples 0 -j 8 --out build/crossings/ss_only
    signoff sim runs/spread.toml ac --corner ff_only --at temp=85 --at vdd=1.08,1.32 --samples 0 -j 8 --out build/crossings/ff_only
    signoff sim runs/spread.toml ac --corner ss_hot_fastpass --at temp=-40,85 --at vdd=1.08,1.32 --samples 0 -j 8 --out build/crossings/ss_hot_fastpass
    signoff sim runs/spread.toml ac --corner ff_cold_slowpass --at temp=-40,85 --at vdd=1.08,1.32 --samples 0 -j 8 --out build/crossings/ff_cold_slowpass
