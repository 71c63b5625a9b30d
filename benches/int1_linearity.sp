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
+ 0n 0.0008 9.5n 0.0001 9.75n 0.0013 10.05n 0.0005 10.2n -0.0027 10.25n -0.0029 10.65n 0.0005 10.9n -0.0009
+ 11.1n 0.0006 14.6n 0.0002 14.65n -0.0010 14.7n -0.0038 14.75n -0.0016 14.8n 0.0024 14.85n 0.0010 14.95n 0.0003
+ 15.65n -0.0003 16.15n 0.0019 16.6n 0.0001 22.85n -0.0007 23.35n -0.0014 23.55n -0.0025 23.75n -0.0051 24.1n -0.0132
+ 24.3n -0.0156 24.4n -0.0158 24.5n -0.0139 24.55n -0.0120 24.75n 0.0046 24.8n 0.0115 24.85n 0.0196 24.95n 0.0388
+ 25.05n 0.0619 25.1n 0.0750 25.2n 0.1033 25.3n 0.1345 25.4n 0.1682 25.5n 0.2044 25.65n 0.2625 25.75n 0.3037
+ 25.8n 0.3248 25.95n 0.3905 26.45n 0.6160 26.5n 0.6374 26.7n 0.7186 26.75n 0.7368 26.9n 0.7865 26.95n 0.8020
+ 27.1n 0.8398 27.15n 0.8504 27.35n 0.8856 27.45n 0.8983 27.6n 0.9138 27.75n 0.9254 27.9n 0.9342 28.1n 0.9431
+ 28.35n 0.9514 28.75n 0.9614 29.05n 0.9674 29.4n 0.9725 30.4n 0.9833 31.05n 0.9892 31.65n 0.9931 32.4n 0.9960
+ 33.45n 0.9980 34.65n 0.9988 41.15n 0.9992 41.25n 0.9995 41.35n 1.0041 41.4n 1.0058 41.45n 1.0064 41.65n 1.0025
+ 41.7n 1.0005 41.85n 0.9908 41.9n 0.9884 41.95n 0.9866 42.05n 0.9856 42.1n 0.9863 42.3n 0.9944 42.4n 0.9967
+ 42.5n 0.9967 42.55n 0.9949 42.6n 0.9942 42.75n 0.9985 42.95n 1.0001 43.75n 0.9994 45.85n 0.9996 45.9n 0.9974
+ 45.95n 0.9902 46n 0.9897 46.05n 0.9973 46.1n 0.9991 46.15n 0.9999 46.7n 0.9993 47n 0.9974 47.15n 1.0000
+ 47.4n 1.0077 47.5n 1.0085 47.85n 1.0033 48.35n 1.0005 50.9n 0.9992 52.35n 0.9998 53.2n 1.0022 53.75n 1.0123
+ 54n 1.0143 54.25n 1.0146 54.55n 1.0121 54.65n 1.0067 54.7n 1.0013 54.75n 0.9938 54.8n 0.9796 54.85n 0.9618
+ 54.9n 0.9401 54.95n 0.9164 55n 0.8910 55.05n 0.8669 55.1n 0.8456 55.15n 0.8275 55.2n 0.8124 55.25n 0.7998
+ 55.3n 0.7888 55.45n 0.7589 55.55n 0.7360 55.6n 0.7229 55.7n 0.6946 55.9n 0.6341 56.1n 0.5774 56.45n 0.4845
+ 56.6n 0.4463 56.7n 0.4223 56.85n 0.3889 57n 0.3580 57.2n 0.3199 57.35n 0.2936 57.6n 0.2534 57.9n 0.2094
+ 58.15n 0.1752 58.35n 0.1492 58.55n 0.1250 58.7n 0.1080 58.85n 0.0926 59.1n 0.0702 59.3n 0.0553 59.5n 0.0427
+ 59.75n 0.0303 60n 0.0216 60.25n 0.0154 60.45n 0.0112 60.8n 0.0062 61.1n 0.0038 61.4n 0.0025 62.5n 0.0008) r=0
Vvrb_tt vrb_tt 0 pwl(
+ 0n 0.9908 0.85n 0.9950 1.35n 0.9965 2.45n 0.9982 4.9n 0.9991 9.5n 0.9991 9.6n 0.9997 9.8n 1.0037
+ 9.9n 1.0042 10.05n 1.0034 10.1n 1.0018 10.25n 0.9889 10.3n 0.9865 10.4n 0.9847 10.45n 0.9855 10.5n 0.9873
+ 10.65n 0.9941 10.75n 0.9965 10.85n 0.9968 10.95n 0.9938 11.15n 0.9975 11.65n 0.9990 14.6n 0.9995 14.65n 0.9980
+ 14.7n 0.9910 14.75n 0.9893 14.8n 0.9966 14.85n 0.9987 14.9n 0.9996 15.45n 0.9993 15.75n 0.9974 15.9n 1.0003
+ 16.05n 1.0061 16.15n 1.0091 16.25n 1.0101 16.5n 1.0058 16.7n 1.0033 17.15n 1.0008 18n 0.9998 20.1n 0.9993
+ 21.3n 1.0000 21.95n 1.0018 22.1n 1.0036 22.45n 1.0109 22.6n 1.0128 22.85n 1.0145 23.1n 1.0146 23.35n 1.0117
+ 23.4n 1.0099 23.45n 1.0068 23.5n 1.0023 23.55n 0.9941 23.6n 0.9808 23.65n 0.9645 23.75n 0.9189 23.8n 0.8935
+ 23.85n 0.8692 23.9n 0.8476 23.95n 0.8291 24n 0.8134 24.1n 0.7896 24.2n 0.7701 24.3n 0.7494 24.4n 0.7247
+ 24.55n 0.6812 24.75n 0.6209 24.85n 0.5926 25.2n 0.4992 25.35n 0.4601 25.45n 0.4355 25.55n 0.4122 25.65n 0.3902
+ 25.75n 0.3693 25.95n 0.3303 26.2n 0.2863 26.45n 0.2469 26.7n 0.2106 26.95n 0.1764 27.1n 0.1569 27.35n 0.1262
+ 27.45n 0.1148 27.6n 0.0988 27.75n 0.0843 27.9n 0.0714 28.1n 0.0563 28.3n 0.0435 28.5n 0.0334 28.8n 0.0222
+ 29n 0.0170 29.25n 0.0116 29.6n 0.0064 30n 0.0034 30.6n 0.0016 31.45n 0.0008 41.15n 0.0001 41.25n 0.0003
+ 41.35n 0.0022 41.4n 0.0022 41.85n -0.0023 42.3n 0.0005 42.5n -0.0002 42.55n -0.0012 42.7n 0.0003 45.85n 0.0002
+ 45.9n -0.0013 45.95n -0.0038 46.05n 0.0022 46.1n 0.0010 46.2n 0.0003 46.9n -0.0003 47.4n 0.0020 47.85n 0.0001
+ 54.25n -0.0009 54.55n -0.0014 54.8n -0.0030 55n -0.0062 55.3n -0.0134 55.55n -0.0163 55.7n -0.0148 55.9n -0.0016
+ 56.05n 0.0195 56.1n 0.0284 56.15n 0.0387 56.2n 0.0496 56.25n 0.0618 56.3n 0.0747 56.4n 0.1032 56.45n 0.1182
+ 56.55n 0.1507 56.65n 0.1856 56.75n 0.2227 56.9n 0.2821 57n 0.3239 57.1n 0.3672 57.2n 0.4117 57.6n 0.5930
+ 57.9n 0.7172 58.15n 0.8001 58.2n 0.8127 58.35n 0.8488 58.55n 0.8830 58.6n 0.8903 58.7n 0.9022 58.85n 0.9164
+ 58.95n 0.9238 59.1n 0.9328 59.3n 0.9417 59.5n 0.9487 59.75n 0.9558 60.2n 0.9659 60.6n 0.9720 61.8n 0.9852
+ 62.5n 0.9908) r=0
Vjoined_tt joined_tt 0 pwl(
+ 0n 0.9999 9.78n 1.0000 9.92n 0.9931 10.07n 1.0000 10.09n 0.9943 10.13n 0.9462 10.17n 0.8766 10.21n 0.7927
+ 10.26n 0.6669 10.4n 0.2767 10.46n 0.1468 10.52n 0.0702 10.58n 0.0324 10.64n 0.0156 10.92n 0.0011 14.5n 0.0000
+ 15.67n 0.0000 15.76n 0.0074 15.81n 0.0423 15.88n 0.1534 15.94n 0.2863 16.07n 0.5975 16.17n 0.7811 16.26n 0.8798
+ 16.36n 0.9409 16.47n 0.9739 16.6n 0.9902 17.14n 0.9999 31.25n 0.9999) r=0
Vjoinedb_tt joinedb_tt 0 pwl(
+ 0n 1.0000 9.61n 0.9983 9.69n 0.9736 9.78n 0.9228 9.87n 0.8467 9.92n 0.7830 9.97n 0.6949 10n 0.6305
+ 10.02n 0.5772 10.06n 0.4360 10.13n 0.3122 10.21n 0.2029 10.26n 0.1543 10.31n 0.1172 10.36n 0.0904 10.52n 0.0381
+ 10.64n 0.0179 10.77n 0.0078 11.05n 0.0087 11.27n 0.0005 14.59n 0.0000 14.74n 0.0128 14.86n 0.0001 15.48n 0.0033
+ 15.54n 0.0595 15.6n 0.1740 15.67n 0.3471 15.76n 0.5891 15.81n 0.7152 15.88n 0.8324 15.95n 0.8879 16.07n 0.9362
+ 16.25n 0.9686 16.47n 0.9872 16.9n 0.9983 17.49n 1.0000 31.25n 1.0000) r=0
Vequalise_tt equalise_tt 0 pwl(
+ 0n 0.0000 10.33n 0.0000 10.37n 0.0079 10.4n 0.0280 10.46n 0.0937 10.52n 0.1848 10.71n 0.5050 10.78n 0.6011
+ 10.85n 0.6739 11.05n 0.8507 11.11n 0.8881 11.21n 0.9321 11.39n 0.9732 11.64n 0.9939 13.14n 1.0000 14.63n 1.0000
+ 14.64n 0.9918 14.65n 0.9578 14.66n 0.9164 14.67n 0.8634 14.69n 0.7126 14.74n 0.2344 14.76n 0.1032 14.77n 0.0718
+ 14.79n 0.0298 14.8n 0.0227 15n 0.0017 31.25n 0.0000) r=0
Vequaliseb_tt equaliseb_tt 0 pwl(
+ 0n 0.0000 10.66n 0.0000 10.71n 0.0370 10.77n 0.2102 10.78n 0.2450 10.84n 0.5492 10.88n 0.7715 10.89n 0.8194
+ 10.92n 0.9216 10.95n 0.9670 10.98n 0.9872 11.05n 0.9976 11.63n 1.0000 14.75n 0.9985 14.76n 0.9738 14.78n 0.8842
+ 14.79n 0.8278 14.8n 0.7610 14.84n 0.4636 14.86n 0.3336 14.9n 0.1575 14.91n 0.1231 14.95n 0.0472 14.96n 0.0359
+ 15n 0.0120 15.06n 0.0020 31.25n 0.0000) r=0
Vstrobe_tt strobe_tt 0 pwl(
+ 0n 0.0000 9.1n 0.0035 9.17n 0.0202 9.24n 0.0726 9.25n 0.0820 9.32n 0.1923 9.41n 0.4074 9.46n 0.5572
+ 9.54n 0.8288 9.56n 0.8831 9.58n 0.9222 9.61n 0.9607 9.65n 0.9841 9.71n 0.9944 9.88n 0.9991 11.61n 1.0000
+ 24.95n 0.9996 25.03n 0.9844 25.09n 0.9537 25.18n 0.8391 25.27n 0.6363 25.32n 0.4956 25.36n 0.3739 25.41n 0.2099
+ 25.44n 0.1208 25.45n 0.0980 25.47n 0.0603 25.5n 0.0296 25.56n 0.0071 25.93n 0.0001 31.25n 0.0000) r=0

* Slow and cold
Vvr_ss_cold vr_ss_cold 0 pwl(
+ 0n 0.0137 0.35n 0.0076 0.85n 0.0032 1.4n 0.0014 2.2n 0.0005 13.2n 0.0000 13.35n 0.0009 14n -0.0012
+ 14.65n 0.0003 18.4n 0.0001 18.45n -0.0000 18.55n -0.0026 18.65n 0.0007 19.95n -0.0002 20.35n 0.0013 21.05n 0.0000
+ 24n -0.0007 24.4n -0.0020 24.7n -0.0041 24.9n -0.0071 25.15n -0.0139 25.25n -0.0159 25.4n -0.0172 25.5n -0.0163
+ 25.6n -0.0114 25.65n -0.0072 25.75n 0.0058 25.8n 0.0132 25.95n 0.0463 26n 0.0597 26.15n 0.1048 26.2n 0.1203
+ 26.35n 0.1736 26.4n 0.1921 26.55n 0.2493 26.8n 0.3470 27.05n 0.4434 27.45n 0.5862 27.95n 0.7352 28.1n 0.7719
+ 28.2n 0.7938 28.3n 0.8137 28.4n 0.8312 28.5n 0.8472 28.65n 0.8673 28.8n 0.8837 28.95n 0.8969 29.15n 0.9107
+ 29.35n 0.9210 29.65n 0.9313 29.85n 0.9319 30.05n 0.9235 30.3n 0.9069 30.4n 0.9044 30.5n 0.9064 30.6n 0.9122
+ 30.85n 0.9314 31n 0.9421 31.1n 0.9484 31.25n 0.9562 31.5n 0.9661 31.75n 0.9733 32.1n 0.9804 32.55n 0.9863
+ 33n 0.9893 34.1n 0.9936 35.45n 0.9973 36.85n 0.9989 44.4n 0.9994 44.5n 0.9996 44.6n 1.0019 44.65n 1.0019
+ 44.95n 1.0007 45.05n 0.9986 45.2n 0.9931 45.3n 0.9906 45.5n 0.9882 45.6n 0.9893 45.8n 0.9951 46n 0.9987
+ 46.15n 0.9989 46.35n 0.9975 46.5n 0.9994 46.75n 1.0003 49.7n 0.9997 49.8n 0.9903 49.85n 0.9908 49.9n 0.9945
+ 49.95n 0.9966 50n 0.9979 50.1n 0.9990 50.85n 0.9993 51.25n 0.9974 51.35n 0.9991 51.6n 1.0071 51.7n 1.0088
+ 51.8n 1.0095 51.95n 1.0086 52.25n 1.0041 52.4n 1.0028 52.95n 1.0011 53.4n 1.0018 54.05n 1.0057 54.5n 1.0093
+ 54.8n 1.0102 55.05n 1.0088 55.1n 1.0077 55.2n 1.0021 55.25n 0.9936 55.3n 0.9831 55.35n 0.9663 55.4n 0.9483
+ 55.5n 0.9059 55.55n 0.8862 55.6n 0.8692 55.65n 0.8553 55.7n 0.8434 55.75n 0.8332 55.9n 0.8060 56n 0.7861
+ 56.1n 0.7640 56.35n 0.7060 56.45n 0.6840 56.6n 0.6525 56.7n 0.6321 56.9n 0.5933 57.05n 0.5656 57.25n 0.5315
+ 57.45n 0.4997 57.6n 0.4775 57.85n 0.4426 58.05n 0.4161 58.4n 0.3719 58.8n 0.3237 59.45n 0.2487 59.8n 0.2099
+ 60.15n 0.1724 60.4n 0.1466 60.7n 0.1177 60.95n 0.0955 61.1n 0.0834 61.3n 0.0687 61.55n 0.0528 61.75n 0.0419
+ 62n 0.0303 62.25n 0.0207 62.5n 0.0137) r=0
Vvrb_ss_cold vrb_ss_cold 0 pwl(
+ 0n 0.9600 0.2n 0.9674 0.5n 0.9755 0.85n 0.9821 1.2n 0.9865 1.45n 0.9885 1.9n 0.9906 3.9n 0.9969
+ 5.25n 0.9987 6.6n 0.9993 13.2n 0.9993 13.25n 0.9993 13.35n 1.0022 13.65n 1.0011 13.75n 1.0000 14n 0.9921
+ 14.1n 0.9900 14.25n 0.9884 14.35n 0.9892 14.6n 0.9962 14.75n 0.9985 14.9n 0.9989 15.1n 0.9975 15.4n 0.9997
+ 18.45n 0.9995 18.5n 0.9960 18.55n 0.9909 18.6n 0.9905 18.65n 0.9944 18.7n 0.9965 18.75n 0.9979 18.85n 0.9990
+ 19.6n 0.9993 19.95n 0.9974 20.05n 0.9979 20.15n 1.0004 20.35n 1.0072 20.5n 1.0095 20.65n 1.0092 21n 1.0043
+ 21.2n 1.0026 21.7n 1.0012 22.2n 1.0018 23.35n 1.0094 23.65n 1.0102 23.9n 1.0087 24n 1.0037 24.05n 0.9976
+ 24.1n 0.9891 24.15n 0.9744 24.2n 0.9576 24.35n 0.8960 24.4n 0.8773 24.45n 0.8618 24.5n 0.8490 24.6n 0.8284
+ 24.75n 0.8010 24.85n 0.7806 25.15n 0.7115 25.25n 0.6893 25.4n 0.6575 25.65n 0.6074 25.8n 0.5791 25.95n 0.5523
+ 26.2n 0.5111 26.35n 0.4884 26.55n 0.4597 26.8n 0.4259 27.05n 0.3937 27.45n 0.3446 27.95n 0.2859 28.35n 0.2407
+ 28.75n 0.1968 29.05n 0.1651 29.35n 0.1350 29.65n 0.1070 29.85n 0.0900 30.05n 0.0748 30.25n 0.0612 30.4n 0.0521
+ 30.65n 0.0390 30.85n 0.0299 31.1n 0.0205 31.35n 0.0136 31.75n 0.0069 31.95n 0.0049 32.3n 0.0027 33n 0.0010
+ 35.3n 0.0002 44.35n 0.0000 44.6n 0.0007 45.2n -0.0012 45.9n 0.0003 46.35n -0.0002 49.65n 0.0001 49.7n 0.0000
+ 49.75n -0.0020 49.8n -0.0026 49.85n -0.0003 49.9n 0.0006 51.2n -0.0003 51.6n 0.0014 52.45n -0.0000 55.05n -0.0006
+ 55.5n -0.0017 55.9n -0.0046 56.1n -0.0078 56.35n -0.0147 56.55n -0.0174 56.7n -0.0158 56.85n -0.0050 56.9n 0.0028
+ 57.05n 0.0283 57.2n 0.0668 57.25n 0.0815 57.45n 0.1466 57.65n 0.2205 58.05n 0.3762 58.35n 0.4893 58.4n 0.5072
+ 58.8n 0.6420 58.85n 0.6580 59.2n 0.7543 59.25n 0.7667 59.35n 0.7893 59.45n 0.8100 59.55n 0.8283 59.6n 0.8367
+ 59.7n 0.8523 59.8n 0.8657 59.9n 0.8776 60n 0.8878 60.1n 0.8966 60.25n 0.9077 60.4n 0.9168 60.55n 0.9240
+ 60.7n 0.9296 60.95n 0.9344 61.1n 0.9319 61.15n 0.9295 61.3n 0.9203 61.45n 0.9095 61.5n 0.9071 61.55n 0.9053
+ 61.65n 0.9061 61.75n 0.9109 62.1n 0.9375 62.25n 0.9474 62.35n 0.9530 62.5n 0.9600) r=0
Vjoined_ss_cold joined_ss_cold 0 pwl(
+ 0n 1.0000 13.69n 1.0000 13.75n 0.9923 13.82n 0.9571 13.9n 0.8862 13.98n 0.7804 14.09n 0.5815 14.2n 0.3626
+ 14.29n 0.1929 14.35n 0.1065 14.44n 0.0359 14.52n 0.0133 14.6n 0.0056 15.04n 0.0000 20.02n 0.0044 20.09n 0.0479
+ 20.16n 0.1418 20.23n 0.2639 20.37n 0.5292 20.48n 0.7191 20.61n 0.8724 20.74n 0.9453 20.88n 0.9785 21.03n 0.9921
+ 21.72n 0.9999 31.25n 1.0000) r=0
Vjoinedb_ss_cold joinedb_ss_cold 0 pwl(
+ 0n 0.9998 13.26n 0.9997 13.28n 0.9973 13.3n 0.9845 13.35n 0.9347 13.63n 0.5304 13.75n 0.3740 13.82n 0.2918
+ 13.9n 0.2116 13.98n 0.1477 14.09n 0.0872 14.2n 0.0505 14.29n 0.0320 14.52n 0.0075 14.69n 0.0004 15.08n 0.0062
+ 15.41n 0.0000 18.45n 0.0000 18.59n 0.0135 18.75n 0.0000 19.62n 0.0016 19.69n 0.0474 19.77n 0.1635 19.85n 0.3266
+ 20.03n 0.7382 20.09n 0.8463 20.16n 0.9214 20.22n 0.9541 20.3n 0.9751 20.38n 0.9848 20.61n 0.9943 21.2n 0.9997
+ 31.25n 0.9998) r=0
Vequalise_ss_cold equalise_ss_cold 0 pwl(
+ 0n 0.0000 14.22n 0.0000 14.29n 0.0186 14.36n 0.0694 14.45n 0.1565 14.79n 0.5286 14.88n 0.6113 14.98n 0.6815
+ 15.08n 0.7377 15.24n 0.8509 15.3n 0.8823 15.41n 0.9249 15.61n 0.9685 15.95n 0.9928 18.1n 1.0000 18.45n 1.0000
+ 18.46n 0.9925 18.49n 0.9007 18.51n 0.7697 18.52n 0.6974 18.57n 0.2494 18.58n 0.1793 18.6n 0.0720 18.62n 0.0301
+ 18.63n 0.0202 18.67n 0.0110 19.08n 0.0002 31.25n 0.0000) r=0
Vequaliseb_ss_cold equaliseb_ss_cold 0 pwl(
+ 0n 0.0000 14.78n 0.0000 14.79n 0.0035 14.8n 0.0186 14.88n 0.1602 14.98n 0.5127 15.04n 0.7834 15.08n 0.9292
+ 15.13n 0.9904 15.24n 0.9983 16.25n 1.0000 18.6n 1.0000 18.61n 0.9785 18.62n 0.9434 18.63n 0.8981 18.7n 0.5421
+ 18.75n 0.3193 18.78n 0.2119 18.8n 0.1521 18.83n 0.0907 18.87n 0.0431 18.92n 0.0162 18.99n 0.0039 31.25n 0.0000) r=0
Vstrobe_ss_cold strobe_ss_cold 0 pwl(
+ 0n 0.0002 12.01n 0.0005 12.04n 0.0038 12.11n 0.0311 12.2n 0.1092 12.3n 0.2742 12.35n 0.3884 12.43n 0.6042
+ 12.5n 0.8182 12.53n 0.8913 12.56n 0.9389 12.59n 0.9659 12.62n 0.9817 12.69n 0.9949 12.81n 0.9988 14.42n 1.0000
+ 28.03n 1.0000 28.1n 0.9930 28.2n 0.9377 28.3n 0.8119 28.43n 0.5398 28.55n 0.2287 28.6n 0.1085 28.64n 0.0454
+ 28.67n 0.0225 28.7n 0.0128 28.91n 0.0006 31.25n 0.0002) r=0

* Fast and hot
Vvr_ff_hot vr_ff_hot 0 pwl(
+ 0n 0.0015 8.25n 0.0009 8.35n 0.0014 8.45n 0.0039 8.55n 0.0043 8.65n 0.0036 8.95n -0.0040 9n -0.0045
+ 9.3n 0.0010 9.4n 0.0007 9.45n -0.0014 9.5n -0.0025 9.6n 0.0014 9.65n 0.0016 10.2n 0.0009 12.6n 0.0009
+ 12.7n -0.0059 12.75n 0.0009 12.8n 0.0052 12.85n 0.0028 12.95n 0.0010 13.4n 0.0001 13.6n 0.0002 13.8n 0.0031
+ 13.9n 0.0038 14.15n 0.0011 14.3n 0.0007 19.65n 0.0009 22.5n -0.0001 22.8n -0.0004 23n -0.0015 23.15n -0.0044
+ 23.35n -0.0102 23.45n -0.0122 23.55n -0.0129 23.65n -0.0117 23.75n -0.0081 23.8n -0.0053 23.9n 0.0028 24n 0.0144
+ 24.1n 0.0288 24.25n 0.0565 24.3n 0.0677 24.45n 0.1051 24.5n 0.1180 24.7n 0.1819 24.75n 0.1989 24.8n 0.2172
+ 24.9n 0.2561 25n 0.2973 25.1n 0.3409 25.2n 0.3867 25.3n 0.4340 25.6n 0.5812 25.7n 0.6295 25.85n 0.6975
+ 26.05n 0.7740 26.1n 0.7890 26.3n 0.8433 26.35n 0.8550 26.5n 0.8814 26.55n 0.8892 26.7n 0.9073 26.75n 0.9122
+ 26.9n 0.9249 27.05n 0.9349 27.25n 0.9454 27.45n 0.9535 27.8n 0.9637 28.15n 0.9708 28.6n 0.9777 29.15n 0.9843
+ 29.6n 0.9885 30.3n 0.9929 31.55n 0.9969 33.7n 0.9987 39.5n 0.9991 39.6n 1.0000 39.75n 1.0072 39.85n 1.0097
+ 39.9n 1.0102 40n 1.0074 40.05n 1.0046 40.1n 1.0012 40.25n 0.9869 40.3n 0.9839 40.35n 0.9827 40.4n 0.9832
+ 40.45n 0.9851 40.6n 0.9922 40.65n 0.9933 40.7n 0.9913 40.75n 0.9881 40.9n 0.9966 40.95n 0.9981 41.1n 0.9994
+ 43.85n 0.9994 43.9n 0.9955 43.95n 0.9873 44n 0.9921 44.05n 1.0014 44.1n 1.0027 44.85n 0.9967 44.9n 0.9970
+ 44.95n 0.9984 45.15n 1.0066 45.2n 1.0071 45.65n 1.0015 46.25n 0.9997 51.5n 0.9993 52.25n 1.0003 52.85n 1.0021
+ 53.05n 1.0040 53.35n 1.0102 53.55n 1.0130 53.85n 1.0146 54.1n 1.0090 54.15n 1.0052 54.2n 1.0004 54.25n 0.9916
+ 54.3n 0.9797 54.35n 0.9631 54.4n 0.9426 54.45n 0.9196 54.55n 0.8688 54.6n 0.8447 54.65n 0.8224 54.7n 0.8025
+ 54.75n 0.7853 54.8n 0.7701 54.85n 0.7564 55n 0.7178 55.05n 0.7038 55.1n 0.6886 55.15n 0.6724 55.2n 0.6551
+ 55.45n 0.5645 55.65n 0.4961 55.95n 0.3991 56.1n 0.3519 56.2n 0.3213 56.35n 0.2785 56.45n 0.2521 56.5n 0.2397
+ 56.6n 0.2154 56.7n 0.1923 56.85n 0.1603 57n 0.1318 57.1n 0.1152 57.15n 0.1076 57.35n 0.0817 57.4n 0.0761
+ 57.65n 0.0543 57.8n 0.0450 58n 0.0356 58.15n 0.0305 58.35n 0.0254 58.8n 0.0160 59.1n 0.0108 59.6n 0.0058
+ 60.1n 0.0036 61.05n 0.0021 62.5n 0.0015) r=0
Vvrb_ff_hot vrb_ff_hot 0 pwl(
+ 0n 0.9961 0.5n 0.9972 2.2n 0.9986 8.25n 0.9993 8.35n 1.0001 8.5n 1.0074 8.6n 1.0103 8.65n 1.0108
+ 8.7n 1.0099 8.8n 1.0050 8.85n 1.0013 9n 0.9871 9.05n 0.9841 9.1n 0.9830 9.15n 0.9835 9.3n 0.9905
+ 9.4n 0.9934 9.45n 0.9910 9.5n 0.9876 9.55n 0.9890 9.65n 0.9933 9.8n 0.9963 10n 0.9977 10.35n 0.9985
+ 12.6n 0.9994 12.65n 0.9956 12.7n 0.9874 12.75n 0.9920 12.8n 1.0008 12.85n 1.0022 13.25n 0.9998 13.45n 0.9977
+ 13.6n 0.9977 13.65n 0.9985 13.7n 1.0003 13.9n 1.0089 13.95n 1.0092 14.4n 1.0027 14.75n 1.0008 15.1n 1.0002
+ 20n 0.9992 20.8n 0.9999 21.7n 1.0025 21.85n 1.0043 22.25n 1.0121 22.45n 1.0141 22.75n 1.0136 22.8n 1.0128
+ 22.9n 1.0092 22.95n 1.0049 23n 0.9992 23.05n 0.9895 23.1n 0.9755 23.15n 0.9591 23.2n 0.9367 23.25n 0.9136
+ 23.35n 0.8624 23.4n 0.8388 23.45n 0.8174 23.5n 0.7984 23.55n 0.7814 23.6n 0.7668 23.8n 0.7148 23.85n 0.7005
+ 23.9n 0.6851 24n 0.6510 24.25n 0.5608 24.5n 0.4757 24.85n 0.3642 25n 0.3182 25.05n 0.3035 25.15n 0.2758
+ 25.3n 0.2369 25.45n 0.2013 25.6n 0.1685 25.7n 0.1482 25.85n 0.1213 26.05n 0.0922 26.3n 0.0658 26.35n 0.0613
+ 26.55n 0.0474 26.7n 0.0396 26.85n 0.0336 27.1n 0.0265 27.7n 0.0140 27.95n 0.0100 28.35n 0.0061 28.8n 0.0039
+ 29.35n 0.0027 31.55n 0.0015 39.5n 0.0008 39.6n 0.0015 39.7n 0.0041 39.8n 0.0045 39.9n 0.0040 40.15n -0.0028
+ 40.25n -0.0043 40.35n -0.0031 40.55n 0.0009 40.65n 0.0006 40.75n -0.0034 40.85n 0.0001 41.05n 0.0010 43.85n 0.0009
+ 43.95n -0.0057 44n 0.0009 44.05n 0.0053 44.1n 0.0029 44.2n 0.0010 44.65n 0.0001 44.85n 0.0001 45.05n 0.0032
+ 45.15n 0.0038 45.4n 0.0011 45.6n 0.0007 51n 0.0009 53.85n -0.0002 54.1n -0.0007 54.25n -0.0020 54.35n -0.0040
+ 54.6n -0.0110 54.75n -0.0130 54.85n -0.0123 54.9n -0.0112 55n -0.0067 55.05n -0.0035 55.15n 0.0055 55.25n 0.0178
+ 55.3n 0.0249 55.45n 0.0514 55.65n 0.0986 55.7n 0.1121 55.9n 0.1740 55.95n 0.1908 56.05n 0.2273 56.1n 0.2466
+ 56.2n 0.2872 56.3n 0.3302 56.45n 0.3986 56.6n 0.4706 56.85n 0.5930 56.95n 0.6403 57n 0.6633 57.1n 0.7065
+ 57.15n 0.7264 57.35n 0.7959 57.4n 0.8107 57.6n 0.8576 57.65n 0.8678 57.8n 0.8908 57.85n 0.8971 58n 0.9131
+ 58.15n 0.9252 58.35n 0.9377 58.55n 0.9473 58.7n 0.9531 58.85n 0.9579 59.1n 0.9644 59.4n 0.9704 59.8n 0.9768
+ 60.2n 0.9820 60.7n 0.9872 61.45n 0.9925 61.95n 0.9947 62.5n 0.9961) r=0
Vjoined_ff_hot joined_ff_hot 0 pwl(
+ 0n 0.9999 8.72n 0.9996 8.77n 0.9790 8.82n 0.9356 8.87n 0.8695 8.92n 0.7826 8.98n 0.6519 9.04n 0.4912
+ 9.11n 0.2915 9.16n 0.1726 9.17n 0.1551 9.23n 0.0730 9.28n 0.0377 9.33n 0.0197 9.49n 0.0031 12.43n 0.0000
+ 13.41n 0.0000 13.47n 0.0080 13.52n 0.0471 13.57n 0.1241 13.62n 0.2287 13.73n 0.4895 13.81n 0.6605 13.91n 0.8190
+ 13.98n 0.8914 14.06n 0.9415 14.17n 0.9771 14.3n 0.9928 14.77n 0.9999 31.25n 0.9999) r=0
Vjoinedb_ff_hot joinedb_ff_hot 0 pwl(
+ 0n 1.0000 8.32n 0.9984 8.37n 0.9867 8.42n 0.9532 8.52n 0.8512 8.61n 0.7491 8.67n 0.6618 8.73n 0.5453
+ 8.81n 0.3727 8.86n 0.2758 8.93n 0.1683 8.98n 0.1129 9.04n 0.0692 9.16n 0.0242 9.29n 0.0055 9.65n 0.0003
+ 12.6n 0.0000 12.73n 0.0120 12.83n 0.0000 13.23n 0.0000 13.28n 0.0129 13.35n 0.1220 13.41n 0.2771 13.52n 0.6016
+ 13.56n 0.6857 13.57n 0.7058 13.62n 0.7686 13.67n 0.8130 13.73n 0.8524 13.82n 0.8956 13.98n 0.9424 14.17n 0.9730
+ 14.41n 0.9904 15.49n 0.9999 31.25n 1.0000) r=0
Vequalise_ff_hot equalise_ff_hot 0 pwl(
+ 0n 0.0000 8.98n 0.0004 9.04n 0.0125 9.11n 0.0777 9.16n 0.1645 9.28n 0.4228 9.33n 0.5204 9.4n 0.6283
+ 9.56n 0.8120 9.64n 0.8798 9.7n 0.9153 9.82n 0.9597 9.99n 0.9870 10.36n 0.9990 11.06n 1.0000 12.61n 1.0000
+ 12.62n 0.9941 12.63n 0.9734 12.64n 0.9416 12.66n 0.8304 12.68n 0.6656 12.72n 0.2670 12.74n 0.1286 12.75n 0.0829
+ 12.77n 0.0344 12.79n 0.0217 12.98n 0.0011 31.25n 0.0000) r=0
Vequaliseb_ff_hot equaliseb_ff_hot 0 pwl(
+ 0n 0.0000 9.25n 0.0000 9.28n 0.0173 9.29n 0.0332 9.33n 0.1319 9.34n 0.1698 9.4n 0.4870 9.44n 0.7282
+ 9.47n 0.8536 9.48n 0.8843 9.5n 0.9333 9.52n 0.9639 9.56n 0.9900 9.6n 0.9961 10.31n 1.0000 12.71n 1.0000
+ 12.72n 0.9950 12.74n 0.9322 12.75n 0.8909 12.77n 0.7916 12.79n 0.6633 12.83n 0.3580 12.85n 0.2321 12.88n 0.1100
+ 12.89n 0.0854 12.93n 0.0234 12.99n 0.0024 31.25n 0.0000) r=0
Vstrobe_ff_hot strobe_ff_hot 0 pwl(
+ 0n 0.0000 7.29n 0.0000 7.56n 0.0113 7.65n 0.0318 7.71n 0.0631 7.77n 0.1277 7.82n 0.2187 7.87n 0.3480
+ 7.93n 0.5335 8n 0.7840 8.02n 0.8471 8.04n 0.8972 8.06n 0.9330 8.08n 0.9578 8.12n 0.9835 8.18n 0.9946
+ 8.34n 0.9989 10n 1.0000 23.17n 0.9996 23.25n 0.9917 23.3n 0.9783 23.35n 0.9534 23.42n 0.8871 23.48n 0.7806
+ 23.54n 0.6163 23.59n 0.4520 23.67n 0.1584 23.7n 0.0826 23.72n 0.0502 23.74n 0.0309 23.77n 0.0144 23.81n 0.0058
+ 24.09n 0.0003 31.25n 0.0000) r=0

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
