macsig first integrator linearity over its output range

.include circuits/int1_core.spice

* Measured cosine and steering of each locked corner
* The PWL sources below are generated. `make drive-shapes` records VR, VRB, P, PB, N,
* NB, EQ, EQB and STROBE at their nets (benches/drive_record.sp) over one cosine period
* from 10 ns before a strobe, and tools/drive_shapes.py reduces them to these sources.
* Record them again when cosine_ref or clockgen changes.
* The set is picked by the kit's resistor corner through rp1, so a crossing runs
* with the cosine of its resistor corner. y_reach is the largest first integrator
* output, either sign, over 64 clocks of a whole-modulator run at +0.5 FS.
.param corner_index = {rp1 > 51 ? 1 : (rp1 < 46 ? 2 : 0)}
.param y_reach = {corner_index == 1 ? 0.237 : (corner_index == 2 ? 0.553 : 0.287)}
.param weight_tt = {corner_index == 0 ? 1 : 0}
.param weight_ss_cold = {corner_index == 1 ? 1 : 0}
.param weight_ff_hot = {corner_index == 2 ? 1 : 0}

* Typical
Vvr_tt vr_tt 0 pwl(
+ 0n 0.0008 9.3n 0.0001 9.65n 0.0014 9.9n 0.0009 10.1n -0.0028 10.55n 0.0005 10.75n -0.0003 10.8n -0.0015
+ 10.95n 0.0004 14.6n 0.0002 14.65n -0.0030 14.7n -0.0035 14.75n 0.0018 14.95n -0.0001 15.05n -0.0003 15.5n 0.0018
+ 16.05n 0.0001 22.85n -0.0007 23.35n -0.0014 23.55n -0.0025 23.75n -0.0052 24.05n -0.0126 24.2n -0.0152 24.4n -0.0166
+ 24.5n -0.0150 24.55n -0.0129 24.7n -0.0016 24.75n 0.0034 24.8n 0.0102 24.85n 0.0181 24.95n 0.0373 25.05n 0.0605
+ 25.1n 0.0735 25.2n 0.1018 25.3n 0.1330 25.4n 0.1667 25.5n 0.2028 25.65n 0.2610 25.75n 0.3021 25.85n 0.3449
+ 26n 0.4112 26.25n 0.5252 26.55n 0.6569 26.6n 0.6777 26.85n 0.7702 27n 0.8134 27.05n 0.8266 27.25n 0.8679
+ 27.3n 0.8760 27.45n 0.8969 27.55n 0.9076 27.7n 0.9204 27.85n 0.9301 28n 0.9376 28.2n 0.9455 28.45n 0.9531
+ 28.85n 0.9628 29.15n 0.9685 29.5n 0.9732 30.4n 0.9830 31.1n 0.9894 31.7n 0.9931 32.5n 0.9962 33.45n 0.9979
+ 34.7n 0.9987 41.05n 0.9992 41.1n 0.9994 41.2n 1.0051 41.25n 1.0065 41.3n 1.0068 41.45n 1.0037 41.5n 1.0019
+ 41.55n 0.9996 41.7n 0.9899 41.8n 0.9864 41.85n 0.9858 41.95n 0.9869 42.15n 0.9950 42.25n 0.9969 42.35n 0.9964
+ 42.4n 0.9940 42.45n 0.9942 42.55n 0.9970 42.65n 0.9983 43n 0.9992 45.8n 0.9994 45.85n 0.9990 45.9n 0.9924
+ 45.95n 0.9880 46n 0.9955 46.05n 0.9987 46.15n 0.9995 46.3n 0.9978 46.4n 0.9981 46.5n 1.0002 46.75n 1.0083
+ 46.85n 1.0091 47.1n 1.0050 47.3n 1.0027 47.75n 1.0005 49.1n 0.9995 52.1n 0.9996 52.65n 1.0003 53.15n 1.0019
+ 53.25n 1.0028 53.55n 1.0091 53.75n 1.0124 53.95n 1.0140 54.25n 1.0146 54.55n 1.0120 54.65n 1.0068 54.7n 1.0013
+ 54.75n 0.9935 54.8n 0.9797 54.85n 0.9615 54.9n 0.9402 54.95n 0.9163 55n 0.8909 55.05n 0.8668 55.1n 0.8455
+ 55.15n 0.8275 55.2n 0.8125 55.25n 0.7998 55.3n 0.7889 55.45n 0.7591 55.55n 0.7362 55.6n 0.7229 55.7n 0.6947
+ 55.9n 0.6342 56.05n 0.5912 56.1n 0.5775 56.45n 0.4847 56.6n 0.4464 56.7n 0.4225 56.85n 0.3891 57n 0.3581
+ 57.2n 0.3201 57.35n 0.2938 57.6n 0.2536 57.9n 0.2096 58.15n 0.1753 58.35n 0.1494 58.55n 0.1252 58.7n 0.1082
+ 58.85n 0.0927 59.1n 0.0703 59.3n 0.0554 59.5n 0.0428 59.75n 0.0303 60n 0.0217 60.2n 0.0166 60.45n 0.0112
+ 60.8n 0.0062 61.1n 0.0038 61.4n 0.0025 62.5n 0.0008) r=0
Vvrb_tt vrb_tt 0 pwl(
+ 0n 0.9910 0.9n 0.9954 2.4n 0.9982 4.85n 0.9991 9.4n 0.9992 9.5n 1.0000 9.7n 1.0039 9.9n 1.0044
+ 9.95n 1.0034 10n 1.0005 10.1n 0.9913 10.15n 0.9881 10.25n 0.9851 10.3n 0.9851 10.35n 0.9863 10.5n 0.9929
+ 10.6n 0.9961 10.75n 0.9966 10.8n 0.9944 10.85n 0.9942 11n 0.9981 11.2n 0.9995 14.6n 0.9996 14.7n 0.9885
+ 14.8n 0.9985 14.85n 0.9997 14.9n 0.9998 15.05n 0.9980 15.15n 0.9979 15.3n 1.0008 15.5n 1.0072 15.6n 1.0086
+ 16.05n 1.0027 16.4n 1.0008 16.7n 1.0002 20.6n 0.9994 21.35n 1.0001 21.95n 1.0017 22.1n 1.0035 22.45n 1.0108
+ 22.6n 1.0128 22.85n 1.0145 23.1n 1.0146 23.35n 1.0118 23.4n 1.0099 23.45n 1.0068 23.5n 1.0023 23.55n 0.9943
+ 23.6n 0.9809 23.65n 0.9644 23.7n 0.9423 23.75n 0.9190 23.8n 0.8936 23.85n 0.8694 23.9n 0.8477 23.95n 0.8292
+ 24n 0.8136 24.1n 0.7897 24.25n 0.7599 24.3n 0.7493 24.4n 0.7247 24.55n 0.6812 24.75n 0.6210 24.85n 0.5927
+ 25.2n 0.4992 25.35n 0.4602 25.45n 0.4356 25.55n 0.4123 25.65n 0.3903 25.75n 0.3694 25.85n 0.3495 26n 0.3211
+ 26.25n 0.2782 26.6n 0.2249 26.85n 0.1899 27.05n 0.1633 27.25n 0.1381 27.45n 0.1147 27.7n 0.0889 27.85n 0.0754
+ 28n 0.0634 28.2n 0.0496 28.4n 0.0381 28.6n 0.0290 28.9n 0.0194 29.15n 0.0135 29.35n 0.0097 29.7n 0.0054
+ 30.1n 0.0029 30.7n 0.0014 31.65n 0.0007 41.05n 0.0001 41.1n 0.0003 41.15n 0.0020 41.2n 0.0023 41.7n -0.0023
+ 42.15n 0.0005 42.3n -0.0000 42.4n -0.0013 42.55n 0.0005 45.8n 0.0001 45.85n -0.0002 45.9n -0.0036 45.95n -0.0029
+ 46n 0.0024 46.1n 0.0006 46.25n -0.0003 46.75n 0.0019 47.2n 0.0001 51.55n 0.0000 54.25n -0.0009 54.55n -0.0014
+ 54.8n -0.0030 55n -0.0062 55.3n -0.0134 55.55n -0.0161 55.7n -0.0146 55.85n -0.0050 55.9n -0.0013 56.05n 0.0197
+ 56.1n 0.0286 56.2n 0.0498 56.3n 0.0749 56.4n 0.1033 56.45n 0.1183 56.55n 0.1509 56.65n 0.1857 56.75n 0.2228
+ 56.9n 0.2822 57n 0.3240 57.1n 0.3673 57.2n 0.4118 57.6n 0.5932 57.9n 0.7175 58.15n 0.8011 58.35n 0.8498
+ 58.55n 0.8841 58.6n 0.8914 58.7n 0.9034 58.85n 0.9175 58.95n 0.9249 59.1n 0.9339 59.3n 0.9427 59.5n 0.9496
+ 59.75n 0.9565 60.2n 0.9664 60.6n 0.9724 61.8n 0.9853 62.5n 0.9910) r=0
Vjoined_tt joined_tt 0 pwl(
+ 0n 1.0000 9.67n 1.0000 9.8n 0.9921 9.95n 0.9998 9.98n 0.9833 10n 0.9581 10.04n 0.8937 10.08n 0.8138
+ 10.13n 0.6932 10.25n 0.3559 10.31n 0.2064 10.37n 0.1046 10.42n 0.0552 10.48n 0.0255 10.61n 0.0060 10.79n 0.0012
+ 14.49n 0.0000 15.06n 0.0000 15.13n 0.0068 15.17n 0.0363 15.23n 0.1250 15.29n 0.2506 15.42n 0.5597 15.51n 0.7414
+ 15.6n 0.8566 15.7n 0.9295 15.8n 0.9660 15.92n 0.9864 16.05n 0.9949 31.25n 1.0000) r=0
Vjoinedb_tt joinedb_tt 0 pwl(
+ 0n 1.0000 9.49n 0.9978 9.57n 0.9732 9.66n 0.9235 9.74n 0.8616 9.8n 0.7937 9.85n 0.7107 9.88n 0.6378
+ 9.93n 0.4438 9.95n 0.3796 10.01n 0.2777 10.08n 0.1880 10.14n 0.1342 10.21n 0.0920 10.31n 0.0553 10.42n 0.0304
+ 10.61n 0.0089 10.91n 0.0019 11.13n 0.0077 11.39n 0.0002 14.58n 0.0000 14.72n 0.0101 14.83n 0.0009 14.85n 0.0052
+ 14.9n 0.0525 14.95n 0.1416 15.01n 0.2850 15.12n 0.5814 15.17n 0.7076 15.23n 0.8131 15.29n 0.8692 15.36n 0.9072
+ 15.51n 0.9507 15.8n 0.9842 16.21n 0.9975 16.74n 0.9999 31.25n 1.0000) r=0
Vequalise_tt equalise_tt 0 pwl(
+ 0n 0.0000 10.22n 0.0000 10.25n 0.0064 10.3n 0.0457 10.36n 0.1208 10.43n 0.2335 10.54n 0.4241 10.61n 0.5336
+ 10.68n 0.6233 10.92n 0.8433 11.01n 0.8986 11.07n 0.9250 11.25n 0.9702 11.52n 0.9928 12.65n 1.0000 14.61n 0.9971
+ 14.62n 0.9754 14.64n 0.8878 14.65n 0.8194 14.67n 0.6488 14.7n 0.3505 14.71n 0.2586 14.72n 0.1820 14.73n 0.1182
+ 14.75n 0.0467 14.78n 0.0202 14.96n 0.0002 31.25n 0.0000) r=0
Vequaliseb_tt equaliseb_tt 0 pwl(
+ 0n 0.0000 10.55n 0.0000 10.61n 0.0748 10.68n 0.3315 10.76n 0.7629 10.8n 0.9123 10.83n 0.9650 10.87n 0.9905
+ 10.92n 0.9970 11.51n 1.0000 14.72n 1.0000 14.73n 0.9835 14.75n 0.9044 14.76n 0.8512 14.78n 0.7165 14.8n 0.5653
+ 14.83n 0.3618 14.85n 0.2486 14.86n 0.2140 14.9n 0.0848 14.95n 0.0269 15.01n 0.0092 15.49n 0.0000 31.25n 0.0000) r=0
Vstrobe_tt strobe_tt 0 pwl(
+ 0n 0.0000 9.12n 0.0046 9.19n 0.0233 9.25n 0.0682 9.33n 0.1904 9.42n 0.4091 9.46n 0.5281 9.54n 0.8026
+ 9.56n 0.8613 9.59n 0.9254 9.6n 0.9400 9.62n 0.9630 9.65n 0.9808 9.71n 0.9938 9.86n 0.9989 11.56n 1.0000
+ 24.95n 0.9996 25.03n 0.9844 25.09n 0.9537 25.18n 0.8390 25.27n 0.6363 25.32n 0.4957 25.36n 0.3737 25.41n 0.2094
+ 25.45n 0.0974 25.47n 0.0600 25.5n 0.0298 25.56n 0.0070 25.84n 0.0003 31.25n 0.0000) r=0

* Slow and cold
Vvr_ss_cold vr_ss_cold 0 pwl(
+ 0n 0.0135 0.35n 0.0074 0.85n 0.0032 1.45n 0.0013 2.2n 0.0005 12.9n 0.0000 13n 0.0001 13.05n 0.0010
+ 13.7n -0.0012 14.4n 0.0003 18.4n 0.0001 18.5n -0.0026 18.6n 0.0007 19.1n -0.0002 19.5n 0.0013 20.25n 0.0000
+ 24n -0.0007 24.4n -0.0020 24.7n -0.0040 24.9n -0.0068 25.25n -0.0156 25.4n -0.0173 25.45n -0.0170 25.55n -0.0151
+ 25.6n -0.0118 25.7n -0.0029 25.75n 0.0035 25.9n 0.0308 25.95n 0.0436 26.1n 0.0841 26.3n 0.1508 26.45n 0.2061
+ 26.9n 0.3811 27.25n 0.5123 27.7n 0.6615 27.75n 0.6764 27.9n 0.7191 27.95n 0.7322 28.05n 0.7577 28.15n 0.7808
+ 28.25n 0.8018 28.35n 0.8209 28.5n 0.8457 28.65n 0.8661 28.8n 0.8827 28.95n 0.8962 29.15n 0.9102 29.35n 0.9208
+ 29.6n 0.9300 29.65n 0.9315 29.85n 0.9327 29.9n 0.9323 30.1n 0.9240 30.3n 0.9115 30.35n 0.9092 30.45n 0.9074
+ 30.55n 0.9104 30.6n 0.9130 30.7n 0.9196 31n 0.9417 31.15n 0.9507 31.25n 0.9559 31.5n 0.9659 31.75n 0.9732
+ 32.15n 0.9812 32.35n 0.9840 32.7n 0.9876 33.2n 0.9902 34.4n 0.9946 35.5n 0.9973 36.85n 0.9989 44.2n 0.9994
+ 44.25n 0.9995 44.35n 1.0022 44.7n 1.0005 44.8n 0.9982 45n 0.9915 45.15n 0.9889 45.25n 0.9883 45.35n 0.9896
+ 45.6n 0.9965 45.75n 0.9987 45.85n 0.9991 46.1n 0.9977 46.3n 0.9998 46.6n 1.0004 49.65n 0.9998 49.7n 0.9960
+ 49.75n 0.9908 49.8n 0.9901 49.85n 0.9942 49.95n 0.9978 50.05n 0.9988 50.35n 0.9972 50.45n 0.9977 50.75n 1.0069
+ 50.85n 1.0087 50.95n 1.0094 51.1n 1.0088 51.35n 1.0047 51.55n 1.0026 52n 1.0006 52.4n 1.0000 53.1n 1.0005
+ 53.8n 1.0037 54.4n 1.0085 54.8n 1.0101 55.05n 1.0089 55.15n 1.0055 55.2n 1.0004 55.25n 0.9938 55.3n 0.9809
+ 55.35n 0.9664 55.5n 0.9045 55.55n 0.8847 55.6n 0.8680 55.65n 0.8539 55.7n 0.8427 55.75n 0.8327 55.95n 0.7959
+ 56n 0.7854 56.1n 0.7633 56.35n 0.7054 56.55n 0.6622 56.7n 0.6316 56.85n 0.6023 57n 0.5742 57.2n 0.5394
+ 57.4n 0.5071 57.6n 0.4771 57.8n 0.4491 58n 0.4224 58.3n 0.3841 58.75n 0.3294 59.4n 0.2542 59.8n 0.2098
+ 60.15n 0.1723 60.45n 0.1416 60.7n 0.1175 61n 0.0912 61.15n 0.0796 61.4n 0.0620 61.55n 0.0528 61.8n 0.0394
+ 62.05n 0.0281 62.3n 0.0191 62.5n 0.0135) r=0
Vvrb_ss_cold vrb_ss_cold 0 pwl(
+ 0n 0.9600 0.2n 0.9674 0.35n 0.9719 0.55n 0.9767 0.85n 0.9821 1.25n 0.9870 1.5n 0.9888 2.05n 0.9912
+ 3.9n 0.9969 5.1n 0.9986 6.3n 0.9992 12.95n 0.9994 13n 0.9995 13.1n 1.0024 13.45n 1.0004 13.5n 0.9996
+ 13.7n 0.9929 13.8n 0.9906 14n 0.9883 14.1n 0.9896 14.35n 0.9965 14.5n 0.9987 14.65n 0.9989 14.85n 0.9974
+ 15n 0.9991 15.15n 0.9997 18.4n 0.9997 18.45n 0.9964 18.5n 0.9913 18.55n 0.9902 18.6n 0.9942 18.7n 0.9978
+ 18.8n 0.9989 19.1n 0.9972 19.2n 0.9977 19.3n 1.0002 19.5n 1.0071 19.6n 1.0089 19.7n 1.0096 19.85n 1.0088
+ 20.1n 1.0047 20.3n 1.0028 20.7n 1.0009 21.1n 1.0002 21.75n 1.0002 22.5n 1.0029 23.3n 1.0087 23.6n 1.0100
+ 23.85n 1.0093 23.9n 1.0085 24n 1.0051 24.1n 0.9916 24.15n 0.9772 24.2n 0.9613 24.35n 0.8995 24.4n 0.8806
+ 24.45n 0.8647 24.5n 0.8512 24.55n 0.8401 24.75n 0.8029 24.85n 0.7829 24.95n 0.7605 25.15n 0.7141 25.25n 0.6918
+ 25.4n 0.6599 25.55n 0.6293 25.75n 0.5906 25.9n 0.5632 26.1n 0.5291 26.3n 0.4977 26.45n 0.4756 26.7n 0.4408
+ 26.9n 0.4145 27.25n 0.3704 27.7n 0.3164 27.95n 0.2874 28.35n 0.2420 28.75n 0.1981 29.05n 0.1663 29.35n 0.1361
+ 29.65n 0.1080 29.9n 0.0870 30.1n 0.0720 30.3n 0.0587 30.55n 0.0445 30.75n 0.0347 31n 0.0243 31.15n 0.0192
+ 31.3n 0.0150 31.5n 0.0108 31.75n 0.0070 31.95n 0.0050 32.35n 0.0025 33n 0.0010 34.75n 0.0002 44.15n 0.0000
+ 44.25n 0.0001 44.3n 0.0010 44.95n -0.0012 45.65n 0.0003 46.05n -0.0002 49.65n 0.0001 49.7n -0.0019 49.75n -0.0026
+ 49.85n 0.0006 50.35n -0.0002 50.8n 0.0014 51.55n 0.0000 55.05n -0.0006 55.55n -0.0019 55.9n -0.0045 56.1n -0.0077
+ 56.35n -0.0146 56.55n -0.0175 56.7n -0.0157 56.8n -0.0098 56.85n -0.0051 57n 0.0168 57.15n 0.0517 57.2n 0.0653
+ 57.4n 0.1273 57.45n 0.1446 57.6n 0.1990 57.8n 0.2760 58n 0.3542 58.3n 0.4688 58.75n 0.6252 59.2n 0.7524
+ 59.25n 0.7651 59.4n 0.7986 59.5n 0.8182 59.6n 0.8358 59.7n 0.8513 59.8n 0.8650 59.9n 0.8769 60n 0.8872
+ 60.1n 0.8962 60.25n 0.9074 60.4n 0.9165 60.55n 0.9240 60.7n 0.9299 61n 0.9348 61.2n 0.9289 61.5n 0.9096
+ 61.6n 0.9071 61.7n 0.9092 61.75n 0.9118 61.85n 0.9183 62.05n 0.9337 62.2n 0.9441 62.35n 0.9529 62.5n 0.9600) r=0
Vjoined_ss_cold joined_ss_cold 0 pwl(
+ 0n 1.0000 13.42n 0.9994 13.51n 0.9817 13.61n 0.9099 13.69n 0.8153 13.79n 0.6459 14.01n 0.2171 14.07n 0.1239
+ 14.14n 0.0561 14.22n 0.0204 14.29n 0.0088 14.75n 0.0000 19.17n 0.0003 19.24n 0.0427 19.31n 0.1351 19.36n 0.2211
+ 19.59n 0.6488 19.71n 0.8214 19.84n 0.9217 19.96n 0.9646 20.11n 0.9870 20.28n 0.9959 20.71n 0.9998 31.25n 1.0000) r=0
Vjoinedb_ss_cold joinedb_ss_cold 0 pwl(
+ 0n 0.9998 13n 1.0000 13.03n 0.9889 13.08n 0.9362 13.37n 0.5224 13.51n 0.3416 13.61n 0.2338 13.69n 0.1649
+ 13.79n 0.1031 13.9n 0.0600 14n 0.0364 14.22n 0.0098 14.48n 0.0002 14.81n 0.0061 15.12n 0.0000 18.39n 0.0000
+ 18.54n 0.0120 18.66n 0.0000 18.79n 0.0027 18.82n 0.0195 18.86n 0.0600 18.89n 0.1035 18.93n 0.1731 19.01n 0.3417
+ 19.17n 0.7120 19.24n 0.8429 19.31n 0.9205 19.35n 0.9446 19.46n 0.9760 19.59n 0.9887 20.46n 0.9999 31.25n 0.9998) r=0
Vequalise_ss_cold equalise_ss_cold 0 pwl(
+ 0n 0.0000 13.93n 0.0000 14.01n 0.0141 14.08n 0.0592 14.22n 0.1972 14.48n 0.4853 14.56n 0.5656 14.65n 0.6409
+ 14.81n 0.7372 14.96n 0.8437 15.12n 0.9178 15.33n 0.9672 15.68n 0.9932 17.18n 1.0000 18.41n 0.9990 18.42n 0.9894
+ 18.44n 0.9286 18.46n 0.8114 18.48n 0.6523 18.52n 0.2852 18.54n 0.1392 18.55n 0.0941 18.57n 0.0331 18.59n 0.0177
+ 18.63n 0.0108 18.88n 0.0000 31.25n 0.0000) r=0
Vequaliseb_ss_cold equaliseb_ss_cold 0 pwl(
+ 0n 0.0000 14.5n 0.0000 14.51n 0.0017 14.55n 0.0349 14.56n 0.0496 14.65n 0.2704 14.8n 0.8839 14.81n 0.9150
+ 14.85n 0.9836 14.91n 0.9980 16n 1.0000 18.55n 1.0000 18.56n 0.9954 18.57n 0.9653 18.59n 0.8718 18.64n 0.6141
+ 18.68n 0.4244 18.71n 0.2976 18.74n 0.1927 18.78n 0.0994 18.82n 0.0479 18.86n 0.0239 18.94n 0.0091 19.47n 0.0000
+ 31.25n 0.0000) r=0
Vstrobe_ss_cold strobe_ss_cold 0 pwl(
+ 0n 0.0002 12n 0.0000 12.07n 0.0133 12.14n 0.0534 12.24n 0.1685 12.35n 0.3925 12.42n 0.5800 12.49n 0.7935
+ 12.52n 0.8728 12.54n 0.9122 12.57n 0.9510 12.62n 0.9822 12.68n 0.9942 12.82n 0.9989 14.47n 1.0000 28.06n 1.0000
+ 28.14n 0.9810 28.23n 0.9106 28.24n 0.8958 28.36n 0.7002 28.49n 0.3875 28.56n 0.2013 28.61n 0.0879 28.65n 0.0353
+ 28.69n 0.0156 28.77n 0.0037 28.9n 0.0007 31.25n 0.0002) r=0

* Fast and hot
Vvr_ff_hot vr_ff_hot 0 pwl(
+ 0n 0.0015 8.15n 0.0009 8.2n 0.0009 8.25n 0.0018 8.3n 0.0039 8.35n 0.0042 8.55n 0.0032 8.8n -0.0034
+ 8.9n -0.0044 9.15n 0.0007 9.3n 0.0001 9.35n -0.0024 9.4n -0.0015 9.45n 0.0007 9.55n 0.0017 10.15n 0.0009
+ 12.55n 0.0008 12.6n 0.0002 12.65n -0.0053 12.7n -0.0031 12.75n 0.0051 12.9n 0.0006 13.1n 0.0002 13.4n 0.0038
+ 13.65n 0.0011 13.8n 0.0007 19.65n 0.0009 22.5n -0.0001 22.8n -0.0004 23n -0.0015 23.15n -0.0044 23.35n -0.0102
+ 23.45n -0.0122 23.55n -0.0129 23.65n -0.0117 23.75n -0.0081 23.8n -0.0053 23.85n -0.0016 23.95n 0.0080 24.05n 0.0208
+ 24.2n 0.0468 24.25n 0.0564 24.45n 0.1039 24.65n 0.1650 24.7n 0.1813 24.8n 0.2172 24.85n 0.2361 24.95n 0.2761
+ 25.05n 0.3186 25.1n 0.3408 25.2n 0.3866 25.3n 0.4339 25.6n 0.5810 25.7n 0.6294 25.85n 0.6973 26.05n 0.7740
+ 26.1n 0.7888 26.3n 0.8433 26.35n 0.8549 26.5n 0.8814 26.55n 0.8892 26.7n 0.9072 26.75n 0.9122 26.9n 0.9249
+ 27.05n 0.9349 27.25n 0.9454 27.45n 0.9535 27.8n 0.9636 28.15n 0.9707 28.6n 0.9776 29.15n 0.9843 29.6n 0.9884
+ 30.3n 0.9929 31.55n 0.9969 33.7n 0.9987 39.45n 0.9992 39.5n 1.0003 39.55n 1.0039 39.6n 1.0062 39.7n 1.0092
+ 39.75n 1.0100 39.85n 1.0086 39.9n 1.0062 39.95n 1.0032 40n 0.9992 40.1n 0.9893 40.15n 0.9852 40.2n 0.9833
+ 40.25n 0.9829 40.3n 0.9839 40.45n 0.9914 40.5n 0.9928 40.55n 0.9928 40.6n 0.9893 40.65n 0.9889 40.75n 0.9953
+ 40.8n 0.9973 40.95n 0.9993 43.8n 0.9993 43.85n 0.9987 43.9n 0.9902 43.95n 0.9882 44n 0.9987 44.05n 1.0022
+ 44.2n 0.9995 44.35n 0.9976 44.4n 0.9977 44.45n 0.9989 44.65n 1.0068 44.7n 1.0072 45.15n 1.0016 45.55n 1.0000
+ 51.6n 0.9993 52.3n 1.0004 52.9n 1.0024 53.05n 1.0039 53.4n 1.0111 53.6n 1.0136 53.9n 1.0144 54.1n 1.0095
+ 54.15n 1.0058 54.2n 1.0011 54.25n 0.9921 54.3n 0.9798 54.35n 0.9637 54.4n 0.9428 54.45n 0.9202 54.55n 0.8691
+ 54.6n 0.8449 54.65n 0.8228 54.7n 0.8031 54.75n 0.7854 54.8n 0.7704 54.85n 0.7567 55n 0.7181 55.05n 0.7041
+ 55.1n 0.6890 55.15n 0.6728 55.2n 0.6555 55.45n 0.5650 55.65n 0.4963 55.9n 0.4153 56.1n 0.3522 56.2n 0.3216
+ 56.35n 0.2789 56.45n 0.2524 56.5n 0.2400 56.6n 0.2157 56.7n 0.1926 56.85n 0.1605 57n 0.1320 57.1n 0.1154
+ 57.15n 0.1077 57.35n 0.0819 57.4n 0.0763 57.65n 0.0544 57.8n 0.0451 58n 0.0356 58.15n 0.0306 58.35n 0.0255
+ 58.8n 0.0161 59.1n 0.0108 59.6n 0.0058 60.1n 0.0036 61.1n 0.0021 62.5n 0.0015) r=0
Vvrb_ff_hot vrb_ff_hot 0 pwl(
+ 0n 0.9961 0.5n 0.9972 2.2n 0.9986 8.2n 0.9993 8.25n 1.0004 8.3n 1.0042 8.4n 1.0082 8.5n 1.0107
+ 8.55n 1.0107 8.6n 1.0090 8.7n 1.0035 8.75n 0.9994 8.85n 0.9895 8.9n 0.9856 8.95n 0.9834 9n 0.9831
+ 9.05n 0.9843 9.2n 0.9914 9.25n 0.9928 9.3n 0.9931 9.35n 0.9892 9.4n 0.9878 9.55n 0.9939 9.65n 0.9959
+ 9.8n 0.9973 10.2n 0.9984 12.55n 0.9993 12.6n 0.9987 12.65n 0.9905 12.7n 0.9880 12.75n 0.9981 12.8n 1.0016
+ 12.95n 0.9993 13.1n 0.9984 13.15n 0.9991 13.2n 1.0008 13.4n 1.0092 13.45n 1.0095 13.9n 1.0027 14.3n 1.0007
+ 15.65n 0.9997 19.7n 0.9991 20.8n 0.9999 21.7n 1.0025 21.85n 1.0043 22.25n 1.0121 22.5n 1.0143 22.75n 1.0137
+ 22.9n 1.0093 22.95n 1.0049 23n 0.9991 23.05n 0.9897 23.1n 0.9754 23.15n 0.9592 23.25n 0.9135 23.35n 0.8624
+ 23.4n 0.8385 23.45n 0.8172 23.5n 0.7986 23.55n 0.7815 23.6n 0.7668 23.8n 0.7148 23.85n 0.7005 23.9n 0.6850
+ 23.95n 0.6686 24.05n 0.6333 24.25n 0.5609 24.45n 0.4920 24.7n 0.4115 24.85n 0.3641 24.95n 0.3331 25.05n 0.3035
+ 25.2n 0.2624 25.3n 0.2369 25.45n 0.2012 25.6n 0.1684 25.7n 0.1482 25.85n 0.1212 26.05n 0.0922 26.3n 0.0658
+ 26.35n 0.0613 26.55n 0.0473 26.7n 0.0396 26.85n 0.0336 27.1n 0.0265 27.7n 0.0140 27.95n 0.0100 28.35n 0.0061
+ 28.8n 0.0039 29.35n 0.0027 31.55n 0.0015 39.4n 0.0008 39.5n 0.0018 39.55n 0.0039 39.65n 0.0046 39.8n 0.0036
+ 40.05n -0.0033 40.15n -0.0043 40.4n 0.0008 40.45n 0.0010 40.55n -0.0001 40.6n -0.0031 40.75n 0.0004 40.95n 0.0011
+ 43.8n 0.0008 43.85n 0.0002 43.9n -0.0053 43.95n -0.0028 44n 0.0052 44.15n 0.0006 44.35n 0.0002 44.55n 0.0032
+ 44.65n 0.0038 44.9n 0.0012 45.05n 0.0007 50.85n 0.0009 53.9n -0.0003 54.1n -0.0007 54.25n -0.0020 54.35n -0.0040
+ 54.6n -0.0110 54.75n -0.0131 54.85n -0.0123 54.9n -0.0111 55n -0.0067 55.05n -0.0034 55.15n 0.0055 55.25n 0.0177
+ 55.3n 0.0249 55.45n 0.0517 55.65n 0.0979 55.7n 0.1125 55.9n 0.1731 56.05n 0.2273 56.1n 0.2465 56.2n 0.2871
+ 56.3n 0.3301 56.45n 0.3985 56.6n 0.4704 56.85n 0.5928 56.95n 0.6401 57n 0.6631 57.1n 0.7063 57.15n 0.7264
+ 57.35n 0.7957 57.4n 0.8107 57.6n 0.8575 57.65n 0.8678 57.8n 0.8908 57.85n 0.8972 58n 0.9131 58.15n 0.9252
+ 58.35n 0.9377 58.55n 0.9473 58.7n 0.9531 58.85n 0.9580 59.1n 0.9645 59.4n 0.9704 59.8n 0.9768 60.55n 0.9858
+ 61.1n 0.9904 61.5n 0.9928 62.05n 0.9951 62.5n 0.9961) r=0
Vjoined_ff_hot joined_ff_hot 0 pwl(
+ 0n 0.9999 8.57n 0.9995 8.64n 0.9837 8.69n 0.9443 8.75n 0.8661 8.83n 0.7145 8.89n 0.5681 9.01n 0.2349
+ 9.06n 0.1350 9.07n 0.1168 9.13n 0.0538 9.19n 0.0247 9.24n 0.0132 9.37n 0.0030 12.48n 0.0000 12.96n 0.0022
+ 13.01n 0.0350 13.07n 0.1237 13.11n 0.2067 13.22n 0.4663 13.31n 0.6617 13.4n 0.8065 13.47n 0.8829 13.55n 0.9367
+ 13.67n 0.9770 13.8n 0.9928 14.28n 0.9999 31.25n 0.9999) r=0
Vjoinedb_ff_hot joinedb_ff_hot 0 pwl(
+ 0n 1.0000 8.23n 0.9987 8.26n 0.9880 8.28n 0.9703 8.44n 0.8059 8.52n 0.7067 8.57n 0.6234 8.69n 0.3673
+ 8.75n 0.2529 8.82n 0.1522 8.88n 0.0949 8.95n 0.0528 9.01n 0.0312 9.13n 0.0086 9.55n 0.0000 12.57n 0.0000
+ 12.76n 0.0069 12.79n 0.0243 12.81n 0.0471 12.83n 0.0793 12.86n 0.1431 12.91n 0.2783 13.01n 0.5772 13.06n 0.6870
+ 13.07n 0.7060 13.12n 0.7696 13.16n 0.8053 13.22n 0.8472 13.31n 0.8917 13.47n 0.9402 13.67n 0.9730 13.91n 0.9904
+ 15.01n 0.9999 31.25n 1.0000) r=0
Vequalise_ff_hot equalise_ff_hot 0 pwl(
+ 0n 0.0000 8.88n 0.0031 8.95n 0.0347 9.01n 0.1116 9.07n 0.2285 9.19n 0.4858 9.24n 0.5737 9.29n 0.6419
+ 9.45n 0.8231 9.5n 0.8665 9.55n 0.8999 9.63n 0.9379 9.77n 0.9746 9.96n 0.9930 10.89n 1.0000 12.59n 1.0000
+ 12.6n 0.9846 12.61n 0.9589 12.62n 0.9119 12.63n 0.8497 12.64n 0.7741 12.65n 0.6857 12.68n 0.3863 12.7n 0.2036
+ 12.72n 0.0907 12.73n 0.0599 12.74n 0.0418 12.76n 0.0223 12.91n 0.0004 31.25n 0.0000) r=0
Vequaliseb_ff_hot equaliseb_ff_hot 0 pwl(
+ 0n 0.0000 9.14n 0.0009 9.18n 0.0491 9.19n 0.0748 9.23n 0.2215 9.24n 0.2641 9.3n 0.6220 9.33n 0.7827
+ 9.37n 0.9156 9.4n 0.9643 9.43n 0.9859 9.5n 0.9970 10.15n 1.0000 12.69n 0.9975 12.7n 0.9765 12.72n 0.9019
+ 12.74n 0.8023 12.75n 0.7464 12.76n 0.6803 12.8n 0.3778 12.82n 0.2518 12.83n 0.2010 12.86n 0.0932 12.87n 0.0734
+ 12.91n 0.0230 12.97n 0.0081 13.4n 0.0002 31.25n 0.0000) r=0
Vstrobe_ff_hot strobe_ff_hot 0 pwl(
+ 0n 0.0000 7.29n 0.0000 7.56n 0.0113 7.65n 0.0317 7.71n 0.0631 7.76n 0.1119 7.77n 0.1278 7.82n 0.2188
+ 7.87n 0.3480 7.93n 0.5336 8n 0.7840 8.02n 0.8473 8.04n 0.8973 8.06n 0.9330 8.08n 0.9578 8.12n 0.9835
+ 8.18n 0.9946 8.34n 0.9989 9.99n 1.0000 23.16n 1.0000 23.24n 0.9936 23.3n 0.9780 23.35n 0.9526 23.41n 0.8995
+ 23.47n 0.8021 23.54n 0.6193 23.59n 0.4534 23.67n 0.1596 23.69n 0.1051 23.72n 0.0510 23.74n 0.0312 23.77n 0.0144
+ 23.81n 0.0058 24.05n 0.0003 31.25n 0.0000) r=0

* Shapes of this corner
Bvr_shape vr_shape 0 V = {weight_tt}*v(vr_tt) + {weight_ss_cold}*v(vr_ss_cold) + {weight_ff_hot}*v(vr_ff_hot)
Bvrb_shape vrb_shape 0 V = {weight_tt}*v(vrb_tt) + {weight_ss_cold}*v(vrb_ss_cold) + {weight_ff_hot}*v(vrb_ff_hot)
Bjoined_shape joined_shape 0 V = {weight_tt}*v(joined_tt) + {weight_ss_cold}*v(joined_ss_cold) + {weight_ff_hot}*v(joined_ff_hot)
Bjoinedb_shape joinedb_shape 0 V = {weight_tt}*v(joinedb_tt) + {weight_ss_cold}*v(joinedb_ss_cold) + {weight_ff_hot}*v(joinedb_ff_hot)
Bequalise_shape equalise_shape 0 V = {weight_tt}*v(equalise_tt) + {weight_ss_cold}*v(equalise_ss_cold) + {weight_ff_hot}*v(equalise_ff_hot)
Bequaliseb_shape equaliseb_shape 0 V = {weight_tt}*v(equaliseb_tt) + {weight_ss_cold}*v(equaliseb_ss_cold) + {weight_ff_hot}*v(equaliseb_ff_hot)
Bstrobe_shape strobe_shape 0 V = {weight_tt}*v(strobe_tt) + {weight_ss_cold}*v(strobe_ss_cold) + {weight_ff_hot}*v(strobe_ff_hot)

* Segment of the run
* Each segment holds one steering state for two cosine transitions, a rising
* and a falling one, so the first integrator's output steps once away from its
* preset and once back, centred on the level. P segments step down on the
* rising edge. Levels are the steps' centres, placed so that the outer steps
* end exactly at plus and minus y_reach.
.param segment = 0
.param unit_ratio = 0.05
.param step_size = {unit_ratio*vref}
.csparam nominal_step = {2*unit_ratio*vref}
.param level = {(floor(segment/2) - 1)*(y_reach - step_size)}
.param steer_p = {segment - 2*floor(segment/2)}
.param steer_n = {1 - steer_p}
.param y1_start = {level + (2*steer_p - 1)*step_size}
.param y2_start = {-1.84*level}

* Supply and bias current
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias vdd ibias 10Meg
Cbias vdd ibias 1p

* Inputs shorted at 0.9 V through 100 ohm
Vinp inp_source 0 0.9
Rinp inp_source inp 100
Rinn inp_source inn 100
Vtest test 0 0

* Cosine pair through the buffers' output resistance
Bvr vr_drive 0 V = {vref}*v(vr_shape)
Rvr vr_drive vr 10
Bvrb vrb_drive 0 V = {vref}*v(vrb_shape)
Rvrb vrb_drive vrb 10

* Steering, with P or N held for the whole segment
Bp p_drive 0 V = {vdd*steer_p}*v(joined_shape)
Rp p_drive p 50
Bpb pb_drive 0 V = {vdd} - {vdd*steer_p}*v(joinedb_shape)
Rpb pb_drive pb 50
Bn n_drive 0 V = {vdd*steer_n}*v(joined_shape)
Rn n_drive n 50
Bnb nb_drive 0 V = {vdd} - {vdd*steer_n}*v(joinedb_shape)
Rnb nb_drive nb 50
Beq eq_drive 0 V = {vdd}*v(equalise_shape)
Req eq_drive eq 50
Beqb eqb_drive 0 V = {vdd} - {vdd}*v(equaliseb_shape)
Reqb eqb_drive eqb 50
Bstrobe strobe_drive 0 V = {vdd}*v(strobe_shape)
Rstrobe strobe_drive strobe 50

* Blocks around the first integrator
xbias vdd 0 ibias vcm ib1 ib2 ib3 ib4 bias
xint1 vdd 0 inp inn test vcm ib1 vr vrb p pb n nb eq eqb y1p y1n int1_core
xint2 vdd 0 y1p y1n vcm ib2 vr vrb p pb n nb eq eqb y2p y2n int2
xcomparator vdd 0 y2p y2n strobe q qb comparator

* Wire loads of the top level
Cw_vcm vcm 0 20f
Cw_ib1 ib1 0 15f
Cw_ib2 ib2 0 15f
Cw_p p 0 25f
Cw_pb pb 0 25f
Cw_n n 0 25f
Cw_nb nb 0 25f
Cw_eq eq 0 20f
Cw_eqb eqb 0 20f
Cw_vr vr 0 40f
Cw_vrb vrb 0 40f
Cw_strobe strobe 0 10f
Cw_q q 0 5f
Cw_qb qb 0 5f
Cw_y1p y1p 0 10f
Cw_y1n y1n 0 10f
Cw_y2p y2p 0 10f
Cw_y2n y2n 0 10f

* Preset both integrators
* The second integrator starts so that its ramp from the held level stays
* centred in its range during the segment.
.ic v(y1p)={vdd/2 + y1_start/2} v(y1n)={vdd/2 - y1_start/2}
.ic v(y2p)={vdd/2 + y2_start/2} v(y2n)={vdd/2 - y2_start/2}

.tran 0.125n 85n 0 1n

.control
save v(vdd) v(y1p) v(y1n) v(p) v(n) v(xint1.xcore.vgp) v(xint1.xcore.vgn) v(y2p) v(y2n)

* Steps and plateau samples of every segment
let segments = 6
let rise_step = vector(segments)
let fall_step = vector(segments)
let plateau_y1 = vector(2*segments)
let plateau_error = vector(2*segments)
let excursion_max = vector(segments)
let excursion_min = vector(segments)
let segment_index = 0
while segment_index < segments
  alterparam segment = $&segment_index
  reset
  tran 0.125n 85n 0 1n
  let y1 = v(y1p) - v(y1n)
  let error = v(xint1.xcore.vgp) - v(xint1.xcore.vgn)
  let joined = v(p) + v(n)
  meas tran supply find v(vdd) at=1n
  let half_supply = supply/2

  * Sample y1 just before each rejoin, and both plateaus just before the strobe and release
  meas tran rejoin_1 when joined=half_supply rise=1
  meas tran rejoin_2 when joined=half_supply rise=2
  meas tran rejoin_3 when joined=half_supply rise=3
  meas tran release_2 when joined=half_supply fall=2
  meas tran release_3 when joined=half_supply fall=3
  let at_1 = rejoin_1 - 0.5n
  let at_2 = rejoin_2 - 0.5n
  let at_3 = rejoin_3 - 0.5n
  let static_2 = release_2 - 1.3n
  let static_3 = release_3 - 1.3n
  meas tran y1_1 find y1 at=$&at_1
  meas tran y1_2 find y1 at=$&at_2
  meas tran y1_3 find y1 at=$&at_3
  meas tran plateau_y1_2 find y1 at=$&static_2
  meas tran plateau_y1_3 find y1 at=$&static_3
  meas tran plateau_error_2 find error at=$&static_2
  meas tran plateau_error_3 find error at=$&static_3
  meas tran error_max max error from=$&at_1 to=$&at_3
  meas tran error_min min error from=$&at_1 to=$&at_3
  let rise_step[segment_index] = y1_2 - y1_1
  let fall_step[segment_index] = y1_3 - y1_2
  let plateau_y1[2*segment_index] = plateau_y1_2
  let plateau_y1[2*segment_index + 1] = plateau_y1_3
  let plateau_error[2*segment_index] = plateau_error_2
  let plateau_error[2*segment_index + 1] = plateau_error_3
  let excursion_max[segment_index] = error_max
  let excursion_min[segment_index] = error_min
  echo "segment $&segment_index: y1 $&y1_1 $&y1_2 $&y1_3, error $&plateau_error_2 $&plateau_error_3"
  let segment_index = segment_index + 1
end
print rise_step fall_step
print plateau_y1 plateau_error

* Charge and half-period mismatch at each level
* The four steps around a level cancel the offset charge, which follows the
* steering, and the rising against falling difference, which follows VR.
let level_charge_pct = vector(3)
let level_mismatch_pct = vector(3)
let level_index = 0
while level_index < 3
  let first = 2*level_index
  let rising = (abs(rise_step[first]) + abs(rise_step[first + 1]))/2
  let falling = (abs(fall_step[first]) + abs(fall_step[first + 1]))/2
  let level_charge_pct[level_index] = 100*((rising + falling)/2/nominal_step - 1)
  let level_mismatch_pct[level_index] = 200*(rising - falling)/(rising + falling)
  let level_index = level_index + 1
end
print level_charge_pct level_mismatch_pct
let dac_charge_spread_pct = vecmax(level_charge_pct) - vecmin(level_charge_pct)
let half_period_mismatch_centre_pct = level_mismatch_pct[1]
let half_period_mismatch_worst_pct = vecmax(abs(level_mismatch_pct))

* Static error against a least-squares line through the plateaus
let y1_mean = mean(plateau_y1)
let error_mean = mean(plateau_error)
let slope = mean((plateau_y1 - y1_mean)*(plateau_error - error_mean))/mean((plateau_y1 - y1_mean)^2)
let residual = plateau_error - error_mean - slope*(plateau_y1 - y1_mean)
let static_error_departure_uv = 1e6*vecmax(abs(residual))
let static_gain = 1/slope
let excursion_high_mv = 1000*vecmax(excursion_max)
let excursion_low_mv = 1000*vecmin(excursion_min)
print dac_charge_spread_pct static_error_departure_uv
print half_period_mismatch_centre_pct half_period_mismatch_worst_pct static_gain excursion_high_mv excursion_low_mv
.endc

.end
