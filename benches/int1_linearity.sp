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
+ 0n 0.0008 9.3n 0.0001 9.65n 0.0013 9.9n 0.0009 10.1n -0.0028 10.45n 0.0000 10.65n 0.0004 11.15n -0.0008
+ 11.4n 0.0003 12.25n 0.0002 12.3n -0.0003 12.35n -0.0027 12.4n -0.0023 12.5n 0.0015 12.75n -0.0001 13.2n 0.0019
+ 13.75n 0.0001 19.85n 0.0001 22.85n -0.0007 23.35n -0.0014 23.55n -0.0025 23.75n -0.0052 24.05n -0.0126 24.2n -0.0152
+ 24.4n -0.0166 24.5n -0.0150 24.55n -0.0130 24.7n -0.0015 24.75n 0.0033 24.8n 0.0101 24.85n 0.0181 24.95n 0.0373
+ 25.05n 0.0604 25.1n 0.0734 25.2n 0.1017 25.3n 0.1329 25.4n 0.1666 25.5n 0.2027 25.65n 0.2608 25.75n 0.3019
+ 25.85n 0.3448 26n 0.4111 26.25n 0.5251 26.3n 0.5472 26.55n 0.6567 26.6n 0.6776 26.85n 0.7702 27n 0.8132
+ 27.05n 0.8266 27.25n 0.8678 27.3n 0.8760 27.45n 0.8968 27.55n 0.9076 27.65n 0.9163 27.8n 0.9271 27.95n 0.9353
+ 28.15n 0.9437 28.45n 0.9531 28.8n 0.9617 29.15n 0.9685 29.45n 0.9726 30.9n 0.9878 31.7n 0.9932 32.45n 0.9961
+ 33.4n 0.9979 34.65n 0.9987 41.1n 0.9993 41.2n 1.0047 41.25n 1.0063 41.3n 1.0069 41.45n 1.0040 41.5n 1.0023
+ 41.55n 1.0001 41.7n 0.9902 41.75n 0.9878 41.8n 0.9863 41.9n 0.9852 41.95n 0.9860 42.2n 0.9952 42.3n 0.9975
+ 42.45n 0.9989 42.65n 0.9984 42.8n 0.9958 43.1n 0.9988 43.5n 0.9995 43.55n 0.9989 43.6n 0.9937 43.65n 0.9905
+ 43.7n 0.9915 43.75n 0.9961 43.8n 0.9990 43.85n 0.9995 44.1n 0.9987 44.2n 1.0005 44.45n 1.0082 44.55n 1.0091
+ 44.8n 1.0049 45.05n 1.0023 45.4n 1.0006 45.75n 1.0000 52.05n 0.9995 52.65n 1.0003 53.15n 1.0019 53.25n 1.0028
+ 53.6n 1.0101 53.75n 1.0124 54n 1.0143 54.25n 1.0146 54.55n 1.0120 54.65n 1.0066 54.7n 1.0013 54.75n 0.9937
+ 54.8n 0.9794 54.85n 0.9618 54.9n 0.9400 54.95n 0.9163 55n 0.8909 55.05n 0.8668 55.1n 0.8455 55.15n 0.8274
+ 55.2n 0.8123 55.25n 0.7998 55.3n 0.7888 55.45n 0.7590 55.55n 0.7361 55.6n 0.7229 55.7n 0.6946 55.9n 0.6341
+ 56.1n 0.5775 56.45n 0.4846 56.6n 0.4464 56.7n 0.4224 56.85n 0.3890 57n 0.3581 57.2n 0.3200 57.35n 0.2937
+ 57.6n 0.2535 57.9n 0.2096 58.15n 0.1753 58.35n 0.1494 58.55n 0.1251 58.7n 0.1081 58.95n 0.0832 59.1n 0.0703
+ 59.25n 0.0587 59.45n 0.0456 59.65n 0.0348 59.85n 0.0264 60n 0.0216 60.3n 0.0143 60.5n 0.0104 60.8n 0.0062
+ 61.05n 0.0041 61.4n 0.0025 62.5n 0.0008) r=0
Vvrb_tt vrb_tt 0 pwl(
+ 0n 0.9910 0.9n 0.9955 2.4n 0.9983 4.8n 0.9991 9.4n 0.9992 9.5n 1.0001 9.65n 1.0034 9.75n 1.0044
+ 9.9n 1.0042 9.95n 1.0033 10n 1.0003 10.1n 0.9910 10.15n 0.9878 10.25n 0.9848 10.3n 0.9848 10.35n 0.9859
+ 10.6n 0.9954 10.7n 0.9975 10.85n 0.9989 11.05n 0.9984 11.2n 0.9958 11.45n 0.9988 11.6n 0.9996 12.25n 0.9996
+ 12.3n 0.9990 12.35n 0.9938 12.4n 0.9908 12.45n 0.9915 12.5n 0.9959 12.55n 0.9991 12.6n 0.9996 12.85n 0.9988
+ 13n 1.0014 13.2n 1.0075 13.3n 1.0085 13.6n 1.0041 13.8n 1.0022 14.15n 1.0006 14.5n 1.0000 20.55n 0.9993
+ 21.3n 1.0000 21.95n 1.0017 22.1n 1.0036 22.45n 1.0109 22.6n 1.0128 22.85n 1.0145 23.1n 1.0146 23.35n 1.0117
+ 23.4n 1.0099 23.45n 1.0068 23.5n 1.0022 23.55n 0.9942 23.6n 0.9808 23.65n 0.9642 23.7n 0.9421 23.75n 0.9188
+ 23.8n 0.8934 23.85n 0.8692 23.9n 0.8475 23.95n 0.8291 24n 0.8135 24.1n 0.7896 24.25n 0.7598 24.3n 0.7493
+ 24.4n 0.7246 24.55n 0.6811 24.75n 0.6209 24.85n 0.5925 25.25n 0.4859 25.4n 0.4476 25.55n 0.4122 25.7n 0.3796
+ 25.85n 0.3494 26n 0.3211 26.05n 0.3124 26.25n 0.2782 26.3n 0.2704 26.6n 0.2248 26.85n 0.1898 27.05n 0.1633
+ 27.3n 0.1321 27.55n 0.1039 27.7n 0.0889 27.8n 0.0797 27.95n 0.0672 28.1n 0.0562 28.3n 0.0436 28.45n 0.0354
+ 28.6n 0.0288 28.75n 0.0235 29.15n 0.0135 29.4n 0.0090 29.6n 0.0063 30n 0.0033 30.55n 0.0017 31.3n 0.0008
+ 41.1n 0.0001 41.2n 0.0023 41.7n -0.0024 42.15n 0.0003 42.8n -0.0006 43.05n 0.0003 43.5n 0.0002 43.55n -0.0003
+ 43.6n -0.0026 43.65n -0.0023 43.75n 0.0015 43.9n 0.0002 44.05n -0.0001 44.45n 0.0019 44.9n 0.0001 51.15n 0.0001
+ 54.3n -0.0009 54.6n -0.0016 54.8n -0.0030 55n -0.0062 55.3n -0.0134 55.55n -0.0161 55.7n -0.0145 55.9n -0.0015
+ 56.05n 0.0197 56.1n 0.0286 56.15n 0.0389 56.2n 0.0498 56.25n 0.0619 56.3n 0.0748 56.4n 0.1033 56.45n 0.1183
+ 56.55n 0.1508 56.65n 0.1856 56.75n 0.2228 56.9n 0.2821 57n 0.3239 57.15n 0.3894 57.6n 0.5933 57.9n 0.7177
+ 58.15n 0.8010 58.2n 0.8134 58.35n 0.8498 58.55n 0.8841 58.6n 0.8914 58.7n 0.9034 58.85n 0.9175 58.95n 0.9250
+ 59.05n 0.9310 59.25n 0.9408 59.4n 0.9463 59.75n 0.9565 60.2n 0.9664 60.65n 0.9730 61.75n 0.9848 62.5n 0.9910) r=0
Vjoined_tt joined_tt 0 pwl(
+ 0n 1.0000 9.66n 1.0000 9.8n 0.9925 9.95n 1.0000 9.98n 0.9793 10n 0.9535 10.04n 0.8875 10.07n 0.8272
+ 10.13n 0.6808 10.26n 0.3097 10.31n 0.1877 10.37n 0.0904 10.43n 0.0406 10.48n 0.0206 10.55n 0.0083 11.05n 0.0000
+ 12.74n 0.0000 12.82n 0.0092 12.88n 0.0565 12.94n 0.1568 13n 0.2891 13.13n 0.6022 13.22n 0.7726 13.31n 0.8776
+ 13.41n 0.9403 13.51n 0.9716 13.64n 0.9898 13.77n 0.9963 31.25n 1.0000) r=0
Vjoinedb_tt joinedb_tt 0 pwl(
+ 0n 1.0000 9.48n 0.9983 9.55n 0.9792 9.64n 0.9326 9.72n 0.8742 9.78n 0.8126 9.83n 0.7377 9.86n 0.6809
+ 9.89n 0.5946 9.93n 0.4425 10n 0.3119 10.06n 0.2252 10.1n 0.1802 10.16n 0.1294 10.22n 0.0941 10.37n 0.0426
+ 10.48n 0.0218 10.62n 0.0085 11.64n 0.0000 12.28n 0.0000 12.52n 0.0059 12.55n 0.0167 12.59n 0.0516 12.64n 0.1352
+ 12.68n 0.2231 12.82n 0.5904 12.87n 0.7128 12.88n 0.7359 12.94n 0.8282 13n 0.8779 13.13n 0.9323 13.31n 0.9666
+ 13.52n 0.9857 13.94n 0.9980 14.51n 1.0000 31.25n 1.0000) r=0
Vequalise_tt equalise_tt 0 pwl(
+ 0n 0.0000 9.83n 0.0000 9.93n 0.0076 10.23n 0.0005 10.31n 0.0351 10.37n 0.0837 10.72n 0.4409 10.85n 0.5567
+ 10.95n 0.6298 11.32n 0.8264 11.49n 0.8931 11.64n 0.9316 11.83n 0.9617 12.28n 0.9952 12.3n 0.9746 12.32n 0.9070
+ 12.33n 0.8600 12.36n 0.6823 12.42n 0.2969 12.46n 0.1158 12.5n 0.0374 12.52n 0.0241 12.56n 0.0142 12.75n 0.0019
+ 31.25n 0.0000) r=0
Vequaliseb_tt equaliseb_tt 0 pwl(
+ 0n 0.0000 10.72n 0.0000 10.73n 0.0013 10.84n 0.0940 10.85n 0.1124 10.95n 0.3197 11.12n 0.8209 11.17n 0.9123
+ 11.22n 0.9602 11.27n 0.9835 11.41n 0.9977 12.29n 1.0000 12.45n 1.0000 12.46n 0.9908 12.5n 0.9068 12.52n 0.8513
+ 12.55n 0.7470 12.63n 0.4468 12.68n 0.2915 12.75n 0.1443 12.83n 0.0607 12.88n 0.0364 12.95n 0.0175 13.07n 0.0040
+ 31.25n 0.0000) r=0
Vstrobe_tt strobe_tt 0 pwl(
+ 0n 0.0000 9.12n 0.0041 9.18n 0.0192 9.25n 0.0667 9.33n 0.1879 9.41n 0.3783 9.46n 0.5266 9.54n 0.7997
+ 9.57n 0.8852 9.59n 0.9254 9.61n 0.9512 9.65n 0.9807 9.72n 0.9946 9.87n 0.9990 11.65n 1.0000 24.95n 0.9997
+ 25.03n 0.9846 25.09n 0.9540 25.18n 0.8397 25.27n 0.6374 25.32n 0.4968 25.36n 0.3750 25.41n 0.2107 25.45n 0.0982
+ 25.47n 0.0608 25.5n 0.0300 25.56n 0.0071 25.84n 0.0003 31.25n 0.0000) r=0

* Slow and cold
Vvr_ss_cold vr_ss_cold 0 pwl(
+ 0n 0.0137 0.4n 0.0069 0.75n 0.0038 1.3n 0.0017 2.2n 0.0005 12.9n 0.0000 13n 0.0001 13.05n 0.0009
+ 13.7n -0.0013 14n -0.0011 14.3n 0.0002 15.7n 0.0002 15.8n -0.0015 15.85n -0.0015 15.95n 0.0006 16.45n -0.0001
+ 16.9n 0.0014 17.6n 0.0000 24n -0.0007 24.4n -0.0019 24.7n -0.0039 24.9n -0.0066 25.15n -0.0133 25.3n -0.0162
+ 25.4n -0.0172 25.55n -0.0152 25.6n -0.0122 25.7n -0.0041 25.75n 0.0029 25.9n 0.0291 26.05n 0.0680 26.1n 0.0820
+ 26.3n 0.1479 26.45n 0.2031 26.65n 0.2803 26.9n 0.3779 27.2n 0.4912 27.25n 0.5087 27.65n 0.6437 27.7n 0.6591
+ 27.9n 0.7172 28n 0.7432 28.1n 0.7676 28.2n 0.7900 28.25n 0.8002 28.35n 0.8196 28.4n 0.8282 28.5n 0.8445
+ 28.55n 0.8519 28.65n 0.8652 28.75n 0.8768 28.85n 0.8869 28.95n 0.8956 29.15n 0.9097 29.35n 0.9206 29.65n 0.9314
+ 29.85n 0.9329 29.9n 0.9323 30.05n 0.9268 30.35n 0.9085 30.45n 0.9069 30.55n 0.9093 30.6n 0.9123 30.7n 0.9188
+ 30.9n 0.9341 31.05n 0.9444 31.25n 0.9555 31.4n 0.9620 31.55n 0.9674 31.9n 0.9764 32.35n 0.9839 32.7n 0.9875
+ 33.25n 0.9904 34.45n 0.9947 35.45n 0.9972 36.85n 0.9989 44.25n 0.9994 44.35n 1.0021 44.65n 1.0011 44.75n 0.9999
+ 45n 0.9918 45.15n 0.9890 45.25n 0.9881 45.35n 0.9890 45.55n 0.9944 45.7n 0.9971 46.1n 0.9998 46.7n 0.9984
+ 46.95n 1.0000 47n 0.9989 47.1n 0.9928 47.15n 0.9932 47.25n 0.9972 47.35n 0.9987 47.45n 0.9992 47.7n 0.9979
+ 47.8n 0.9984 48.1n 1.0073 48.2n 1.0090 48.35n 1.0097 48.75n 1.0040 49.25n 1.0011 50.05n 0.9998 51.8n 0.9992
+ 53.05n 1.0002 53.8n 1.0037 54.55n 1.0093 54.9n 1.0103 55.1n 1.0083 55.2n 1.0023 55.25n 0.9951 55.3n 0.9856
+ 55.35n 0.9690 55.4n 0.9513 55.5n 0.9095 55.55n 0.8896 55.6n 0.8718 55.65n 0.8573 55.7n 0.8450 55.8n 0.8255
+ 55.95n 0.7982 56.05n 0.7775 56.35n 0.7082 56.45n 0.6862 56.6n 0.6546 56.85n 0.6047 57n 0.5766 57.2n 0.5415
+ 57.45n 0.5014 57.6n 0.4792 57.85n 0.4441 58.05n 0.4176 58.4n 0.3733 58.8n 0.3251 59.4n 0.2556 59.8n 0.2111
+ 60.15n 0.1735 60.4n 0.1477 60.7n 0.1186 61n 0.0922 61.2n 0.0766 61.45n 0.0595 61.55n 0.0534 61.75n 0.0424
+ 62.05n 0.0286 62.25n 0.0210 62.5n 0.0137) r=0
Vvrb_ss_cold vrb_ss_cold 0 pwl(
+ 0n 0.9598 0.25n 0.9689 0.6n 0.9776 0.9n 0.9828 1.2n 0.9865 1.45n 0.9885 1.85n 0.9904 3.75n 0.9965
+ 4.75n 0.9982 6.45n 0.9993 13n 0.9994 13.1n 1.0024 13.4n 1.0011 13.5n 0.9998 13.7n 0.9930 13.8n 0.9906
+ 14n 0.9881 14.1n 0.9892 14.3n 0.9945 14.45n 0.9972 14.8n 0.9997 15.45n 0.9984 15.7n 0.9996 15.75n 0.9986
+ 15.85n 0.9924 15.9n 0.9930 16n 0.9969 16.1n 0.9985 16.25n 0.9989 16.45n 0.9979 16.55n 0.9985 16.85n 1.0073
+ 17n 1.0092 17.15n 1.0090 17.45n 1.0042 17.6n 1.0028 18n 1.0010 18.85n 0.9998 20.55n 0.9992 21.55n 0.9996
+ 22.25n 1.0015 23.45n 1.0096 23.8n 1.0100 23.85n 1.0094 24n 1.0056 24.1n 0.9940 24.15n 0.9808 24.2n 0.9656
+ 24.4n 0.8846 24.45n 0.8679 24.5n 0.8539 24.55n 0.8424 24.6n 0.8325 24.75n 0.8050 24.85n 0.7852 24.95n 0.7629
+ 25.15n 0.7164 25.25n 0.6940 25.4n 0.6620 25.55n 0.6313 25.7n 0.6019 25.9n 0.5648 26.1n 0.5307 26.3n 0.4991
+ 26.45n 0.4769 26.7n 0.4421 26.9n 0.4156 27.2n 0.3776 27.65n 0.3233 28n 0.2826 28.35n 0.2429 28.8n 0.1936
+ 29.1n 0.1620 29.4n 0.1322 29.65n 0.1088 29.85n 0.0917 30.05n 0.0762 30.25n 0.0625 30.45n 0.0503 30.7n 0.0374
+ 30.9n 0.0286 31.15n 0.0194 31.3n 0.0152 31.55n 0.0101 31.9n 0.0055 32.35n 0.0026 33n 0.0010 34.7n 0.0002
+ 44.25n 0.0000 44.35n 0.0009 45n -0.0013 45.6n 0.0002 46.95n 0.0002 47.05n -0.0016 47.1n -0.0016 47.2n 0.0004
+ 47.7n -0.0002 48.1n 0.0014 48.9n 0.0001 55.1n -0.0006 55.55n -0.0018 55.9n -0.0044 56.1n -0.0074 56.35n -0.0143
+ 56.55n -0.0172 56.7n -0.0160 56.85n -0.0067 57n 0.0159 57.05n 0.0263 57.2n 0.0623 57.45n 0.1413 57.65n 0.2148
+ 58.05n 0.3704 58.35n 0.4839 58.4n 0.5020 58.8n 0.6375 58.85n 0.6537 59.2n 0.7509 59.25n 0.7635 59.35n 0.7864
+ 59.45n 0.8074 59.6n 0.8346 59.7n 0.8505 59.8n 0.8642 59.9n 0.8762 60.05n 0.8913 60.15n 0.8997 60.3n 0.9103
+ 60.4n 0.9162 60.55n 0.9236 60.7n 0.9298 61n 0.9352 61.2n 0.9307 61.45n 0.9153 61.55n 0.9100 61.6n 0.9090
+ 61.65n 0.9093 61.75n 0.9122 61.85n 0.9184 62.2n 0.9438 62.35n 0.9527 62.5n 0.9598) r=0
Vjoined_ss_cold joined_ss_cold 0 pwl(
+ 0n 1.0000 13.41n 1.0000 13.5n 0.9889 13.59n 0.9330 13.7n 0.8085 13.79n 0.6520 14.01n 0.2159 14.07n 0.1206
+ 14.14n 0.0531 14.22n 0.0190 14.37n 0.0028 15.14n 0.0000 16.42n 0.0000 16.53n 0.0157 16.6n 0.0757 16.67n 0.1806
+ 16.89n 0.5961 17.02n 0.8007 17.15n 0.9143 17.3n 0.9691 17.44n 0.9880 17.61n 0.9964 18.12n 0.9998 31.25n 1.0000) r=0
Vjoinedb_ss_cold joinedb_ss_cold 0 pwl(
+ 0n 0.9998 13.01n 0.9996 13.05n 0.9785 13.1n 0.9203 13.33n 0.5886 13.5n 0.3629 13.6n 0.2514 13.69n 0.1717
+ 13.79n 0.1071 13.9n 0.0623 14.07n 0.0265 14.28n 0.0076 14.62n 0.0000 15.73n 0.0000 15.87n 0.0086 16.04n 0.0001
+ 16.12n 0.0088 16.18n 0.0487 16.26n 0.1660 16.33n 0.3061 16.52n 0.7356 16.6n 0.8714 16.67n 0.9342 16.73n 0.9611
+ 16.89n 0.9865 17.78n 0.9999 31.25n 0.9998) r=0
Vequalise_ss_cold equalise_ss_cold 0 pwl(
+ 0n 0.0000 13.94n 0.0000 14.01n 0.0083 14.07n 0.0297 14.14n 0.0665 14.8n 0.4864 14.96n 0.5773 15.13n 0.6559
+ 15.41n 0.7510 15.71n 0.8715 15.73n 0.8708 15.75n 0.8280 15.76n 0.7953 15.78n 0.7003 15.84n 0.3420 15.86n 0.2337
+ 15.87n 0.1901 15.9n 0.0902 15.91n 0.0614 15.95n 0.0199 16n 0.0103 16.34n 0.0000 31.25n 0.0000) r=0
Vequaliseb_ss_cold equaliseb_ss_cold 0 pwl(
+ 0n 0.0000 14.83n 0.0000 14.95n 0.0603 15.13n 0.3168 15.32n 0.7519 15.41n 0.9296 15.42n 0.9411 15.51n 0.9952
+ 15.74n 1.0000 15.91n 1.0000 15.92n 0.9918 15.95n 0.9339 16.04n 0.6914 16.11n 0.5125 16.18n 0.3525 16.25n 0.2221
+ 16.33n 0.1185 16.43n 0.0526 16.53n 0.0257 16.73n 0.0054 16.92n 0.0000 31.25n 0.0000) r=0
Vstrobe_ss_cold strobe_ss_cold 0 pwl(
+ 0n 0.0002 12.01n 0.0000 12.08n 0.0143 12.16n 0.0624 12.25n 0.1743 12.36n 0.4000 12.44n 0.6188 12.5n 0.8045
+ 12.53n 0.8797 12.55n 0.9181 12.57n 0.9440 12.6n 0.9698 12.63n 0.9837 12.7n 0.9953 12.83n 0.9989 14.44n 1.0000
+ 28.06n 1.0000 28.13n 0.9851 28.22n 0.9212 28.35n 0.7184 28.48n 0.4126 28.54n 0.2534 28.6n 0.1077 28.64n 0.0437
+ 28.68n 0.0188 28.75n 0.0054 28.89n 0.0008 31.25n 0.0002) r=0

* Fast and hot
Vvr_ff_hot vr_ff_hot 0 pwl(
+ 0n 0.0015 7.9n 0.0008 8.2n 0.0027 8.25n 0.0039 8.3n 0.0064 8.35n 0.0055 8.4n 0.0022 8.55n -0.0053
+ 8.6n -0.0056 8.8n -0.0006 8.95n 0.0013 9.2n 0.0007 9.35n -0.0013 9.55n 0.0013 10.45n 0.0009 10.5n 0.0003
+ 10.55n -0.0039 10.6n -0.0035 10.7n 0.0030 10.75n 0.0036 10.85n 0.0011 11n 0.0005 11.3n 0.0039 11.55n 0.0012
+ 11.7n 0.0007 19.65n 0.0009 22.5n -0.0001 22.9n -0.0007 23n -0.0015 23.15n -0.0044 23.35n -0.0101 23.45n -0.0122
+ 23.55n -0.0129 23.65n -0.0118 23.75n -0.0082 23.8n -0.0054 23.85n -0.0017 23.95n 0.0079 24.05n 0.0208 24.2n 0.0465
+ 24.25n 0.0563 24.4n 0.0914 24.45n 0.1038 24.65n 0.1645 24.7n 0.1810 24.8n 0.2168 24.85n 0.2357 24.95n 0.2757
+ 25.05n 0.3182 25.1n 0.3404 25.2n 0.3861 25.3n 0.4334 25.6n 0.5806 25.7n 0.6289 25.8n 0.6745 25.85n 0.6965
+ 26.05n 0.7737 26.2n 0.8192 26.25n 0.8320 26.35n 0.8549 26.45n 0.8735 26.5n 0.8817 26.6n 0.8955 26.65n 0.9014
+ 26.75n 0.9118 26.95n 0.9282 27.15n 0.9404 27.35n 0.9496 27.6n 0.9582 27.85n 0.9648 28.1n 0.9699 28.4n 0.9748
+ 29n 0.9826 29.7n 0.9893 30.3n 0.9930 31.1n 0.9959 31.95n 0.9975 33.45n 0.9986 39.45n 0.9992 39.5n 1.0001
+ 39.55n 1.0038 39.6n 1.0062 39.75n 1.0100 39.8n 1.0099 39.9n 1.0062 39.95n 1.0033 40n 0.9992 40.15n 0.9850
+ 40.2n 0.9828 40.25n 0.9823 40.3n 0.9831 40.35n 0.9851 40.5n 0.9927 40.65n 0.9966 40.75n 0.9972 40.9n 0.9929
+ 40.95n 0.9934 41.1n 0.9978 41.25n 0.9997 41.7n 0.9997 41.75n 0.9990 41.8n 0.9924 41.85n 0.9892 41.9n 0.9914
+ 41.95n 0.9969 42n 1.0010 42.05n 1.0018 42.3n 0.9987 42.35n 0.9996 42.5n 1.0056 42.6n 1.0077 42.95n 1.0026
+ 43.1n 1.0013 43.8n 0.9996 51.4n 0.9992 52.25n 1.0003 52.9n 1.0024 53.05n 1.0040 53.4n 1.0111 53.6n 1.0136
+ 53.9n 1.0144 54.1n 1.0094 54.15n 1.0055 54.2n 1.0009 54.25n 0.9915 54.3n 0.9788 54.35n 0.9628 54.4n 0.9415
+ 54.45n 0.9188 54.55n 0.8676 54.6n 0.8435 54.65n 0.8216 54.7n 0.8021 54.75n 0.7845 54.8n 0.7696 54.85n 0.7559
+ 55n 0.7173 55.05n 0.7033 55.1n 0.6881 55.2n 0.6545 55.5n 0.5464 55.75n 0.4626 56.1n 0.3514 56.25n 0.3062
+ 56.35n 0.2781 56.45n 0.2517 56.6n 0.2150 56.7n 0.1919 56.85n 0.1599 56.95n 0.1405 57.1n 0.1147 57.35n 0.0810
+ 57.5n 0.0660 57.65n 0.0542 57.8n 0.0448 57.95n 0.0376 58.15n 0.0306 58.3n 0.0267 59n 0.0124 59.45n 0.0069
+ 60.05n 0.0038 61.3n 0.0019 62.5n 0.0015) r=0
Vvrb_ff_hot vrb_ff_hot 0 pwl(
+ 0n 0.9961 1.15n 0.9980 2.25n 0.9987 7.9n 0.9991 8n 0.9997 8.2n 1.0041 8.25n 1.0065 8.3n 1.0119
+ 8.35n 1.0140 8.4n 1.0110 8.45n 1.0062 8.5n 0.9995 8.55n 0.9919 8.6n 0.9861 8.65n 0.9829 8.7n 0.9817
+ 8.75n 0.9824 9n 0.9942 9.15n 0.9969 9.25n 0.9963 9.35n 0.9920 9.4n 0.9917 9.65n 0.9966 9.75n 0.9977
+ 9.95n 0.9986 10.45n 0.9991 10.5n 0.9985 10.55n 0.9921 10.6n 0.9887 10.65n 0.9908 10.7n 0.9962 10.75n 1.0003
+ 10.8n 1.0011 11.05n 0.9999 11.1n 1.0012 11.3n 1.0093 11.35n 1.0099 11.4n 1.0097 11.6n 1.0057 11.8n 1.0029
+ 12.15n 1.0008 12.5n 1.0002 19.7n 0.9991 20.8n 0.9999 21.7n 1.0025 21.85n 1.0042 22.2n 1.0113 22.45n 1.0142
+ 22.75n 1.0139 22.9n 1.0095 22.95n 1.0050 23n 0.9990 23.05n 0.9900 23.1n 0.9755 23.15n 0.9589 23.2n 0.9367
+ 23.25n 0.9135 23.35n 0.8626 23.4n 0.8386 23.45n 0.8172 23.5n 0.7987 23.55n 0.7816 23.6n 0.7669 23.8n 0.7149
+ 23.85n 0.7006 23.9n 0.6851 23.95n 0.6687 24.05n 0.6334 24.25n 0.5610 24.45n 0.4921 24.65n 0.4276 24.85n 0.3643
+ 24.95n 0.3333 25.05n 0.3036 25.2n 0.2625 25.3n 0.2369 25.45n 0.2013 25.6n 0.1685 25.7n 0.1483 25.85n 0.1215
+ 26.05n 0.0921 26.2n 0.0750 26.3n 0.0656 26.4n 0.0574 26.5n 0.0504 26.6n 0.0445 26.8n 0.0355 26.95n 0.0305
+ 27.15n 0.0254 27.65n 0.0150 28.1n 0.0082 28.4n 0.0058 29n 0.0034 29.65n 0.0023 31.1n 0.0016 39.4n 0.0008
+ 39.5n 0.0016 39.55n 0.0040 39.65n 0.0046 39.8n 0.0036 40.05n -0.0033 40.15n -0.0044 40.4n 0.0004 40.55n 0.0013
+ 40.75n 0.0007 40.9n -0.0019 41.05n 0.0003 41.15n 0.0008 41.7n 0.0009 41.75n 0.0003 41.8n -0.0038 41.85n -0.0033
+ 41.95n 0.0030 42n 0.0036 42.1n 0.0011 42.25n 0.0005 42.5n 0.0038 42.55n 0.0038 42.8n 0.0013 43n 0.0007
+ 50.95n 0.0009 53.9n -0.0003 54.1n -0.0007 54.25n -0.0020 54.35n -0.0040 54.6n -0.0111 54.75n -0.0131 54.85n -0.0124
+ 54.9n -0.0112 55n -0.0068 55.1n 0.0005 55.15n 0.0054 55.25n 0.0175 55.35n 0.0330 55.45n 0.0518 55.5n 0.0621
+ 55.7n 0.1121 55.75n 0.1260 55.95n 0.1911 56n 0.2082 56.1n 0.2462 56.2n 0.2868 56.25n 0.3081 56.35n 0.3522
+ 56.45n 0.3982 56.6n 0.4702 56.85n 0.5926 56.95n 0.6401 57.1n 0.7066 57.15n 0.7253 57.35n 0.7970 57.5n 0.8372
+ 57.6n 0.8585 57.65n 0.8677 57.7n 0.8761 57.8n 0.8907 57.95n 0.9080 58.1n 0.9209 58.15n 0.9250 58.35n 0.9375
+ 58.5n 0.9451 58.75n 0.9548 58.95n 0.9608 59.15n 0.9656 59.45n 0.9714 59.75n 0.9761 60.55n 0.9858 61.3n 0.9918
+ 61.95n 0.9948 62.5n 0.9961) r=0
Vjoined_ff_hot joined_ff_hot 0 pwl(
+ 0n 0.9999 8.4n 1.0000 8.42n 0.9853 8.45n 0.9452 8.47n 0.9099 8.51n 0.8228 8.57n 0.6644 8.68n 0.3163
+ 8.74n 0.1628 8.8n 0.0733 8.87n 0.0262 8.99n 0.0055 9.14n 0.0011 10.51n 0.0000 10.84n 0.0007 10.88n 0.0071
+ 10.92n 0.0370 10.99n 0.1436 11.04n 0.2518 11.14n 0.4929 11.22n 0.6662 11.32n 0.8233 11.39n 0.8947 11.47n 0.9447
+ 11.57n 0.9765 11.7n 0.9927 12.17n 0.9999 31.25n 0.9999) r=0
Vjoinedb_ff_hot joinedb_ff_hot 0 pwl(
+ 0n 1.0000 7.99n 0.9996 8.07n 0.9818 8.16n 0.9394 8.23n 0.8930 8.27n 0.8427 8.32n 0.7409 8.35n 0.6587
+ 8.37n 0.5867 8.44n 0.2820 8.47n 0.1776 8.49n 0.1278 8.51n 0.0906 8.54n 0.0535 8.57n 0.0309 8.63n 0.0166
+ 8.93n 0.0055 9.19n 0.0084 9.58n 0.0000 10.48n 0.0000 10.66n 0.0091 10.7n 0.0311 10.73n 0.0679 10.76n 0.1236
+ 10.8n 0.2219 10.92n 0.5706 10.98n 0.7017 11.03n 0.7661 11.08n 0.8112 11.14n 0.8509 11.22n 0.8901 11.38n 0.9393
+ 11.57n 0.9716 11.81n 0.9899 12.87n 0.9999 31.25n 1.0000) r=0
Vequalise_ff_hot equalise_ff_hot 0 pwl(
+ 0n 0.0000 8.24n 0.0000 8.42n 0.0083 8.58n 0.0004 8.62n 0.0049 8.68n 0.0338 8.73n 0.0814 8.8n 0.1681
+ 8.99n 0.4295 9.07n 0.5233 9.14n 0.5917 9.29n 0.7022 9.49n 0.8279 9.65n 0.8992 9.77n 0.9337 9.95n 0.9655
+ 10.12n 0.9816 10.48n 0.9986 10.5n 0.9789 10.51n 0.9530 10.53n 0.8669 10.56n 0.6813 10.62n 0.2828 10.65n 0.1437
+ 10.66n 0.1100 10.69n 0.0485 10.7n 0.0362 10.73n 0.0177 10.8n 0.0084 11.52n 0.0000 31.25n 0.0000) r=0
Vequaliseb_ff_hot equaliseb_ff_hot 0 pwl(
+ 0n 0.0000 8.96n 0.0000 8.99n 0.0116 9.07n 0.1147 9.14n 0.2895 9.19n 0.4537 9.24n 0.6305 9.29n 0.7759
+ 9.34n 0.8786 9.38n 0.9332 9.43n 0.9711 9.49n 0.9895 9.57n 0.9966 10.49n 1.0000 10.62n 1.0000 10.63n 0.9908
+ 10.66n 0.9416 10.69n 0.8719 10.73n 0.7614 10.76n 0.6623 10.83n 0.3915 10.88n 0.2299 10.93n 0.1236 10.98n 0.0611
+ 11.03n 0.0293 11.08n 0.0137 11.22n 0.0018 31.25n 0.0000) r=0
Vstrobe_ff_hot strobe_ff_hot 0 pwl(
+ 0n 0.0000 7.26n 0.0000 7.53n 0.0067 7.62n 0.0226 7.69n 0.0512 7.75n 0.1004 7.8n 0.1797 7.81n 0.1987
+ 7.87n 0.3490 7.9n 0.4391 7.94n 0.5676 8.01n 0.8173 8.03n 0.8739 8.05n 0.9167 8.07n 0.9465 8.09n 0.9667
+ 8.12n 0.9835 8.19n 0.9953 8.35n 0.9990 10n 1.0000 23.16n 1.0000 23.24n 0.9935 23.29n 0.9821 23.34n 0.9597
+ 23.39n 0.9227 23.45n 0.8413 23.46n 0.8241 23.54n 0.6204 23.59n 0.4543 23.66n 0.1955 23.69n 0.1048 23.71n 0.0662
+ 23.74n 0.0317 23.77n 0.0145 23.81n 0.0058 24.23n 0.0002 31.25n 0.0000) r=0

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

.tran 0.125n 81n 0 1n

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
  tran 0.125n 81n 0 1n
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
