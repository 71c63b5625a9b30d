macsig first integrator linearity over its output range

.include circuits/int1_core.spice

* Measured cosine and steering of each locked corner
* The PWL sources below are generated. `make drive-shapes` records VR, VRB, P, PB, N,
* NB, EQ, EQB and STROBE at their nets (benches/drive_record.sp) over one cosine period
* from 10 ns before a strobe, and tools/drive_shapes.py reduces them to these sources.
* They were recorded with cosine_ref and clockgen as committed in cd5ad28, before the
* nf-finger filter drivers, which moved the cosine's lag by less than 0.06 ns. Record
* them again when either block changes.
* The set is picked by the kit's resistor corner through rp1, so a crossing runs
* with the cosine of its resistor corner. y_reach is the largest first integrator
* output, either sign, over 64 clocks of a whole-modulator run at +0.5 FS.
.param corner_index = {rp1 > 51 ? 1 : (rp1 < 46 ? 2 : 0)}
.param y_reach = {corner_index == 1 ? 0.241 : (corner_index == 2 ? 0.527 : 0.267)}
.param weight_tt = {corner_index == 0 ? 1 : 0}
.param weight_ss_cold = {corner_index == 1 ? 1 : 0}
.param weight_ff_hot = {corner_index == 2 ? 1 : 0}

* Typical
Vvr_tt vr_tt 0 pwl(
+ 0n 0.0009 9.85n 0.0000 9.95n 0.0044 10n 0.0032 10.05n 0.0002 10.15n -0.0035 10.2n -0.0043 10.45n -0.0003
+ 10.6n 0.0004 10.8n 0.0004 10.9n -0.0011 11.05n 0.0004 12.25n 0.0001 12.3n -0.0007 12.35n -0.0030 12.45n 0.0023
+ 12.5n 0.0003 12.7n -0.0001 13.05n 0.0025 13.3n 0.0006 13.5n 0.0001 19.8n 0.0001 22.85n -0.0007 23.35n -0.0013
+ 23.6n -0.0026 23.8n -0.0054 24.25n -0.0155 24.4n -0.0171 24.5n -0.0166 24.55n -0.0151 24.65n -0.0100 24.7n -0.0061
+ 24.8n 0.0054 24.85n 0.0129 24.9n 0.0220 24.95n 0.0317 25n 0.0429 25.05n 0.0550 25.1n 0.0681 25.2n 0.0972
+ 25.3n 0.1295 25.4n 0.1648 25.5n 0.2027 25.55n 0.2226 25.65n 0.2640 25.75n 0.3074 25.85n 0.3527 25.95n 0.3995
+ 26.35n 0.5913 26.6n 0.7024 26.65n 0.7216 26.85n 0.7933 27.05n 0.8459 27.25n 0.8812 27.3n 0.8894 27.45n 0.9069
+ 27.55n 0.9159 27.65n 0.9234 27.85n 0.9351 27.95n 0.9397 28.1n 0.9454 28.35n 0.9530 28.75n 0.9625 29.15n 0.9699
+ 29.45n 0.9737 30.55n 0.9843 31.3n 0.9903 31.75n 0.9928 32.5n 0.9955 33.45n 0.9972 34.7n 0.9981 41.1n 0.9991
+ 41.2n 1.0061 41.25n 1.0077 41.3n 1.0075 41.4n 1.0042 41.45n 1.0015 41.5n 0.9971 41.6n 0.9854 41.65n 0.9814
+ 41.7n 0.9795 41.75n 0.9792 41.8n 0.9808 41.9n 0.9880 42n 0.9938 42.15n 0.9982 42.2n 0.9988 42.25n 0.9981
+ 42.3n 0.9952 42.35n 0.9955 42.5n 0.9991 42.6n 0.9999 43.5n 0.9994 43.55n 0.9982 43.6n 0.9909 43.65n 0.9911
+ 43.7n 0.9990 43.75n 0.9999 44n 0.9982 44.1n 1.0009 44.25n 1.0077 44.35n 1.0107 44.4n 1.0102 44.6n 1.0053
+ 44.75n 1.0031 45n 1.0010 45.3n 1.0001 47.05n 0.9993 51.5n 0.9992 52.4n 0.9998 53.1n 1.0016 53.25n 1.0028
+ 53.65n 1.0112 53.8n 1.0132 54.05n 1.0146 54.3n 1.0146 54.55n 1.0113 54.6n 1.0095 54.7n 1.0017 54.75n 0.9920
+ 54.8n 0.9789 54.85n 0.9613 54.9n 0.9393 54.95n 0.9154 55.05n 0.8661 55.1n 0.8450 55.15n 0.8271 55.2n 0.8128
+ 55.25n 0.7997 55.45n 0.7594 55.55n 0.7359 55.65n 0.7087 55.8n 0.6635 55.95n 0.6195 56.05n 0.5915 56.45n 0.4847
+ 56.6n 0.4469 56.7n 0.4232 56.8n 0.4008 56.9n 0.3795 57.1n 0.3398 57.3n 0.3036 57.5n 0.2705 57.85n 0.2176
+ 58.1n 0.1826 58.3n 0.1560 58.55n 0.1251 58.7n 0.1081 58.95n 0.0830 59.1n 0.0700 59.25n 0.0584 59.4n 0.0483
+ 59.6n 0.0369 59.75n 0.0299 59.9n 0.0243 60.05n 0.0200 60.35n 0.0130 60.65n 0.0079 60.85n 0.0056 61.45n 0.0024
+ 62.5n 0.0009) r=0
Vvrb_tt vrb_tt 0 pwl(
+ 0n 0.9917 0.95n 0.9961 2.45n 0.9987 5.55n 0.9994 9.85n 0.9990 9.9n 1.0020 9.95n 1.0092 10n 1.0126
+ 10.1n 1.0023 10.2n 0.9855 10.25n 0.9805 10.3n 0.9783 10.35n 0.9782 10.4n 0.9806 10.5n 0.9884 10.6n 0.9942
+ 10.75n 0.9983 10.8n 0.9989 10.85n 0.9976 10.9n 0.9945 11.1n 0.9979 11.2n 0.9986 12.25n 0.9992 12.3n 0.9981
+ 12.35n 0.9908 12.4n 0.9912 12.45n 0.9992 12.5n 1.0000 12.75n 0.9983 12.85n 1.0008 13n 1.0091 13.05n 1.0112
+ 13.1n 1.0122 13.15n 1.0122 13.4n 1.0061 13.55n 1.0038 13.8n 1.0016 14.1n 1.0006 16.1n 0.9995 20.05n 0.9993
+ 21.25n 1.0000 21.95n 1.0019 22.1n 1.0035 22.4n 1.0102 22.6n 1.0131 22.85n 1.0148 23.1n 1.0148 23.35n 1.0126
+ 23.45n 1.0088 23.5n 1.0039 23.55n 0.9965 23.6n 0.9855 23.65n 0.9681 23.7n 0.9476 23.75n 0.9242 23.85n 0.8747
+ 23.9n 0.8527 23.95n 0.8339 24.05n 0.8048 24.3n 0.7528 24.4n 0.7283 24.55n 0.6852 24.7n 0.6401 24.85n 0.5974
+ 25.2n 0.5035 25.3n 0.4773 25.4n 0.4521 25.55n 0.4168 25.65n 0.3948 25.75n 0.3738 25.9n 0.3441 26.1n 0.3076
+ 26.35n 0.2663 26.6n 0.2285 26.85n 0.1931 27.05n 0.1662 27.3n 0.1346 27.55n 0.1060 27.7n 0.0907 27.8n 0.0813
+ 27.95n 0.0686 28.1n 0.0573 28.3n 0.0443 28.45n 0.0360 28.6n 0.0292 28.75n 0.0238 29.15n 0.0136 29.45n 0.0083
+ 29.85n 0.0042 30.55n 0.0016 31.35n 0.0007 41.05n 0.0001 41.1n 0.0001 41.15n 0.0024 41.2n 0.0028 41.25n 0.0025
+ 41.6n -0.0034 41.75n -0.0023 41.9n 0.0001 42.05n 0.0005 42.2n 0.0004 42.3n -0.0014 42.45n 0.0002 43.5n 0.0002
+ 43.55n -0.0007 43.6n -0.0031 43.7n 0.0023 43.75n 0.0003 43.95n -0.0001 44.3n 0.0025 44.6n 0.0003 44.75n 0.0001
+ 51.15n 0.0001 54.3n -0.0009 54.65n -0.0018 54.85n -0.0035 55.05n -0.0071 55.4n -0.0158 55.55n -0.0181 55.65n -0.0187
+ 55.8n -0.0145 55.95n -0.0000 56n 0.0060 56.05n 0.0140 56.1n 0.0232 56.2n 0.0449 56.3n 0.0710 56.4n 0.1008
+ 56.45n 0.1166 56.55n 0.1511 56.6n 0.1692 56.7n 0.2074 56.75n 0.2275 56.85n 0.2692 56.95n 0.3129 57.1n 0.3817
+ 57.5n 0.5737 57.55n 0.5968 57.8n 0.7063 57.85n 0.7265 58.05n 0.7947 58.1n 0.8106 58.3n 0.8579 58.55n 0.8965
+ 58.7n 0.9119 58.8n 0.9198 58.95n 0.9297 59.05n 0.9349 59.25n 0.9434 59.4n 0.9485 59.8n 0.9593 60.2n 0.9679
+ 60.65n 0.9744 61.8n 0.9861 62.5n 0.9917) r=0
Vjoined_tt joined_tt 0 pwl(
+ 0n 1.0000 10.07n 1.0000 10.11n 0.9521 10.12n 0.9328 10.16n 0.8498 10.2n 0.7393 10.25n 0.5635 10.3n 0.3759
+ 10.35n 0.2123 10.36n 0.1869 10.4n 0.1010 10.45n 0.0433 10.49n 0.0218 10.54n 0.0091 10.69n 0.0011 12.2n 0.0000
+ 12.74n 0.0000 12.77n 0.0089 12.81n 0.0560 12.85n 0.1429 12.9n 0.2828 13n 0.5875 13.06n 0.7388 13.13n 0.8514
+ 13.21n 0.9241 13.29n 0.9617 13.41n 0.9875 13.52n 0.9954 31.25n 1.0000) r=0
Vjoinedb_tt joinedb_tt 0 pwl(
+ 0n 0.9999 9.88n 1.0000 9.9n 0.9878 9.93n 0.9482 9.96n 0.8879 9.98n 0.8313 9.99n 0.7945 10.01n 0.6979
+ 10.04n 0.5247 10.07n 0.3668 10.11n 0.2079 10.16n 0.0929 10.2n 0.0468 10.25n 0.0196 10.3n 0.0090 10.45n 0.0000
+ 12.53n 0.0000 12.56n 0.0195 12.61n 0.1009 12.67n 0.2675 12.77n 0.6231 12.81n 0.7484 12.86n 0.8361 12.9n 0.8740
+ 12.94n 0.8991 13.06n 0.9430 13.21n 0.9703 13.41n 0.9885 14.11n 0.9998 31.25n 0.9999) r=0
Vequalise_tt equalise_tt 0 pwl(
+ 0n 0.0000 10.33n 0.0000 10.35n 0.0048 10.4n 0.0614 10.45n 0.1385 10.69n 0.5377 10.74n 0.6132 10.8n 0.6912
+ 10.9n 0.7892 10.98n 0.8479 11.04n 0.8824 11.18n 0.9362 11.34n 0.9690 11.63n 0.9933 12.26n 1.0000 12.29n 0.9963
+ 12.31n 0.9354 12.33n 0.8009 12.34n 0.7135 12.38n 0.3194 12.39n 0.2330 12.4n 0.1603 12.42n 0.0655 12.43n 0.0406
+ 12.45n 0.0150 12.5n 0.0046 31.25n 0.0000) r=0
Vequaliseb_tt equaliseb_tt 0 pwl(
+ 0n 0.0000 10.62n 0.0000 10.64n 0.0123 10.69n 0.0826 10.74n 0.2448 10.8n 0.5537 10.84n 0.7863 10.87n 0.8911
+ 10.9n 0.9458 10.94n 0.9789 10.99n 0.9951 11.57n 1.0000 12.39n 0.9960 12.4n 0.9794 12.42n 0.9281 12.44n 0.8517
+ 12.45n 0.8048 12.47n 0.6786 12.5n 0.4751 12.52n 0.3553 12.53n 0.3012 12.56n 0.1733 12.61n 0.0609 12.67n 0.0152
+ 12.73n 0.0031 31.25n 0.0000) r=0
Vstrobe_tt strobe_tt 0 pwl(
+ 0n 0.0000 9.08n 0.0003 9.15n 0.0093 9.21n 0.0338 9.27n 0.0895 9.28n 0.1066 9.35n 0.2286 9.4n 0.3522
+ 9.47n 0.5580 9.54n 0.8011 9.57n 0.8848 9.59n 0.9244 9.61n 0.9527 9.65n 0.9809 9.71n 0.9937 9.87n 0.9990
+ 11.58n 1.0000 24.95n 0.9999 25.03n 0.9845 25.09n 0.9528 25.19n 0.8217 25.28n 0.6098 25.33n 0.4666 25.41n 0.2094
+ 25.45n 0.0959 25.47n 0.0608 25.5n 0.0295 25.56n 0.0072 25.93n 0.0001 31.25n 0.0000) r=0

* Slow and cold
Vvr_ss_cold vr_ss_cold 0 pwl(
+ 0n 0.0136 0.35n 0.0075 0.75n 0.0038 1.3n 0.0016 2.2n 0.0005 13n -0.0000 13.05n 0.0011 13.6n -0.0018
+ 13.8n -0.0015 14n 0.0001 14.25n 0.0002 15.7n 0.0002 15.8n -0.0017 15.9n 0.0003 16.4n -0.0001 16.7n 0.0018
+ 17.25n 0.0001 24.05n -0.0007 24.5n -0.0020 24.8n -0.0046 25n -0.0083 25.25n -0.0167 25.35n -0.0192 25.55n -0.0218
+ 25.65n -0.0191 25.7n -0.0169 25.85n -0.0007 26n 0.0305 26.05n 0.0433 26.2n 0.0887 26.25n 0.1057 26.4n 0.1613
+ 26.55n 0.2221 26.95n 0.3892 27n 0.4094 27.3n 0.5262 27.35n 0.5441 27.75n 0.6780 27.8n 0.6939 27.95n 0.7361
+ 28n 0.7494 28.1n 0.7743 28.15n 0.7857 28.2n 0.7967 28.3n 0.8169 28.4n 0.8350 28.45n 0.8431 28.5n 0.8508
+ 28.6n 0.8646 28.75n 0.8820 28.9n 0.8959 29n 0.9036 29.1n 0.9103 29.3n 0.9209 29.45n 0.9262 29.6n 0.9277
+ 29.65n 0.9274 29.75n 0.9240 29.85n 0.9155 29.9n 0.9089 30.15n 0.8706 30.2n 0.8660 30.25n 0.8630 30.3n 0.8627
+ 30.4n 0.8688 30.5n 0.8801 30.75n 0.9106 30.85n 0.9212 31n 0.9344 31.1n 0.9417 31.25n 0.9506 31.5n 0.9616
+ 31.65n 0.9667 31.85n 0.9724 32.2n 0.9798 32.45n 0.9837 32.7n 0.9865 33.1n 0.9892 34.1n 0.9936 35.75n 0.9977
+ 38.35n 0.9993 44.25n 0.9991 44.35n 1.0034 44.6n 1.0003 44.65n 0.9990 44.85n 0.9880 44.95n 0.9848 45.05n 0.9834
+ 45.1n 0.9842 45.25n 0.9913 45.4n 0.9962 45.55n 0.9983 45.7n 0.9994 45.85n 0.9996 45.95n 0.9987 46.15n 0.9998
+ 46.95n 0.9998 47n 0.9971 47.05n 0.9925 47.1n 0.9921 47.15n 0.9951 47.3n 0.9980 47.6n 0.9979 47.7n 0.9989
+ 47.9n 1.0083 47.95n 1.0100 48.05n 1.0118 48.1n 1.0118 48.15n 1.0116 48.5n 1.0042 48.65n 1.0027 49.1n 1.0007
+ 49.8n 0.9998 51.65n 0.9992 52.75n 0.9997 53.5n 1.0019 54.65n 1.0099 54.95n 1.0101 55.1n 1.0081 55.15n 1.0065
+ 55.2n 1.0026 55.25n 0.9970 55.3n 0.9867 55.35n 0.9718 55.4n 0.9539 55.5n 0.9129 55.55n 0.8935 55.6n 0.8761
+ 55.65n 0.8616 55.7n 0.8492 55.75n 0.8385 55.95n 0.8003 56.05n 0.7797 56.35n 0.7110 56.55n 0.6676 56.8n 0.6167
+ 56.95n 0.5880 57.15n 0.5522 57.3n 0.5271 57.5n 0.4960 57.65n 0.4741 57.85n 0.4462 58.05n 0.4197 58.35n 0.3815
+ 58.8n 0.3267 59.35n 0.2626 59.8n 0.2121 60.2n 0.1690 60.45n 0.1433 60.8n 0.1097 61.05n 0.0881 61.25n 0.0728
+ 61.45n 0.0593 61.65n 0.0475 61.85n 0.0373 62.05n 0.0284 62.3n 0.0193 62.5n 0.0136) r=0
Vvrb_ss_cold vrb_ss_cold 0 pwl(
+ 0n 0.9565 0.2n 0.9643 0.35n 0.9691 0.55n 0.9742 0.9n 0.9811 1.2n 0.9853 1.6n 0.9885 2.2n 0.9914
+ 3.75n 0.9966 4.75n 0.9982 6.45n 0.9992 13n 0.9992 13.1n 1.0034 13.4n 0.9991 13.6n 0.9881 13.7n 0.9850
+ 13.8n 0.9835 13.85n 0.9842 14.05n 0.9932 14.15n 0.9960 14.25n 0.9977 14.45n 0.9994 14.6n 0.9996 14.7n 0.9987
+ 14.9n 0.9999 15.7n 0.9998 15.75n 0.9975 15.8n 0.9928 15.85n 0.9921 15.9n 0.9951 16n 0.9974 16.15n 0.9985
+ 16.4n 0.9979 16.45n 0.9986 16.65n 1.0082 16.7n 1.0100 16.8n 1.0118 16.9n 1.0116 17.2n 1.0050 17.5n 1.0021
+ 18n 1.0004 18.9n 0.9995 21.5n 0.9995 22.2n 1.0012 23.4n 1.0096 23.75n 1.0103 23.95n 1.0085 24.05n 1.0030
+ 24.1n 0.9951 24.15n 0.9853 24.2n 0.9690 24.25n 0.9510 24.35n 0.9098 24.4n 0.8902 24.45n 0.8733 24.5n 0.8595
+ 24.55n 0.8475 24.6n 0.8370 24.75n 0.8087 24.85n 0.7887 24.95n 0.7667 25.25n 0.6982 25.45n 0.6556 25.7n 0.6055
+ 25.85n 0.5773 26n 0.5509 26.25n 0.5102 26.4n 0.4875 26.55n 0.4660 26.75n 0.4387 26.95n 0.4125 27.3n 0.3685
+ 27.95n 0.2911 28.4n 0.2398 28.8n 0.1958 29.15n 0.1589 29.45n 0.1289 29.65n 0.1102 29.85n 0.0929 30.05n 0.0772
+ 30.25n 0.0633 30.4n 0.0540 30.65n 0.0405 30.85n 0.0313 31.1n 0.0217 31.25n 0.0171 31.45n 0.0125 31.85n 0.0063
+ 32.15n 0.0038 32.45n 0.0023 33.35n 0.0007 44.25n -0.0001 44.3n 0.0012 44.8n -0.0017 45.05n -0.0015 45.25n 0.0001
+ 45.5n 0.0002 46.95n 0.0002 47n -0.0013 47.05n -0.0017 47.15n 0.0002 47.6n -0.0001 47.95n 0.0018 48.5n 0.0001
+ 55.25n -0.0007 55.7n -0.0022 56n -0.0052 56.15n -0.0081 56.45n -0.0178 56.65n -0.0212 56.8n -0.0196 56.95n -0.0075
+ 57.1n 0.0192 57.15n 0.0298 57.3n 0.0714 57.5n 0.1412 57.65n 0.2008 57.7n 0.2214 58.05n 0.3679 58.35n 0.4882
+ 58.75n 0.6304 58.8n 0.6471 59.2n 0.7611 59.25n 0.7734 59.35n 0.7963 59.45n 0.8166 59.55n 0.8346 59.65n 0.8503
+ 59.75n 0.8645 59.85n 0.8765 59.95n 0.8869 60.05n 0.8959 60.2n 0.9070 60.35n 0.9160 60.45n 0.9209 60.6n 0.9266
+ 60.8n 0.9291 60.85n 0.9281 60.95n 0.9246 61.05n 0.9160 61.1n 0.9095 61.3n 0.8808 61.35n 0.8750 61.4n 0.8711
+ 61.45n 0.8693 61.55n 0.8733 61.65n 0.8826 61.9n 0.9118 62.05n 0.9269 62.2n 0.9391 62.3n 0.9457 62.5n 0.9565) r=0
Vjoined_ss_cold joined_ss_cold 0 pwl(
+ 0n 1.0000 13.37n 0.9997 13.4n 0.9913 13.48n 0.9325 13.58n 0.7827 13.66n 0.5929 13.75n 0.3549 13.81n 0.2061
+ 13.86n 0.1101 13.93n 0.0375 14n 0.0118 14.13n 0.0015 15.74n 0.0000 16.41n 0.0000 16.45n 0.0143 16.49n 0.0576
+ 16.55n 0.1714 16.7n 0.5387 16.79n 0.7396 16.88n 0.8680 16.99n 0.9448 17.1n 0.9775 17.21n 0.9909 17.76n 0.9998
+ 31.25n 1.0000) r=0
Vjoinedb_ss_cold joinedb_ss_cold 0 pwl(
+ 0n 0.9998 13.02n 1.0000 13.04n 0.9912 13.06n 0.9723 13.1n 0.9157 13.32n 0.5027 13.4n 0.3677 13.48n 0.2514
+ 13.59n 0.1364 13.66n 0.0884 13.75n 0.0503 13.93n 0.0170 14.13n 0.0045 15.7n 0.0000 16.09n 0.0000 16.15n 0.0299
+ 16.23n 0.1543 16.31n 0.3558 16.44n 0.7518 16.49n 0.8658 16.54n 0.9265 16.59n 0.9569 16.65n 0.9744 16.79n 0.9902
+ 17.52n 1.0000 31.25n 0.9998) r=0
Vequalise_ss_cold equalise_ss_cold 0 pwl(
+ 0n 0.0000 13.84n 0.0000 13.87n 0.0119 13.99n 0.1225 14.37n 0.5224 14.55n 0.6977 14.63n 0.7615 14.77n 0.8498
+ 14.9n 0.9056 15.03n 0.9418 15.19n 0.9681 15.7n 1.0000 15.73n 0.9888 15.75n 0.9251 15.76n 0.8748 15.78n 0.7302
+ 15.83n 0.2711 15.84n 0.1926 15.86n 0.0791 15.89n 0.0168 15.93n 0.0041 31.25n 0.0000) r=0
Vequaliseb_ss_cold equaliseb_ss_cold 0 pwl(
+ 0n 0.0000 14.27n 0.0000 14.36n 0.0242 14.37n 0.0330 14.46n 0.1707 14.55n 0.4807 14.56n 0.5211 14.63n 0.8537
+ 14.67n 0.9654 14.72n 0.9957 14.77n 0.9991 15.48n 1.0000 15.84n 1.0000 15.85n 0.9929 15.86n 0.9779 15.89n 0.8724
+ 15.95n 0.5892 16n 0.3779 16.09n 0.1231 16.15n 0.0452 16.16n 0.0393 16.23n 0.0100 16.31n 0.0019 31.25n 0.0000) r=0
Vstrobe_ss_cold strobe_ss_cold 0 pwl(
+ 0n 0.0002 12.01n 0.0000 12.08n 0.0143 12.16n 0.0616 12.25n 0.1743 12.36n 0.3987 12.41n 0.5314 12.51n 0.8305
+ 12.54n 0.9000 12.58n 0.9536 12.63n 0.9836 12.7n 0.9951 12.83n 0.9989 14.43n 1.0000 28.07n 0.9995 28.1n 0.9934
+ 28.18n 0.9546 28.29n 0.8265 28.41n 0.5838 28.59n 0.1245 28.63n 0.0540 28.67n 0.0217 28.75n 0.0054 28.88n 0.0008
+ 31.25n 0.0002) r=0

* Fast and hot
Vvr_ff_hot vr_ff_hot 0 pwl(
+ 0n 0.0016 8.2n 0.0008 8.25n 0.0018 8.3n 0.0047 8.4n 0.0055 8.5n 0.0047 8.55n 0.0034 8.75n -0.0060
+ 8.8n -0.0066 8.85n -0.0056 9n 0.0000 9.15n 0.0015 9.2n 0.0009 9.25n -0.0022 9.3n -0.0028 9.4n 0.0001
+ 9.5n 0.0010 10.45n 0.0008 10.5n 0.0002 10.55n -0.0054 10.6n -0.0005 10.65n 0.0055 10.75n 0.0010 10.9n 0.0004
+ 10.95n 0.0004 11.1n 0.0040 11.2n 0.0046 11.4n 0.0011 11.6n 0.0007 19.7n 0.0009 22.55n -0.0001 22.85n -0.0004
+ 23.05n -0.0018 23.15n -0.0037 23.45n -0.0121 23.55n -0.0134 23.65n -0.0130 23.75n -0.0104 23.8n -0.0080 23.9n -0.0010
+ 23.95n 0.0040 24.05n 0.0164 24.1n 0.0242 24.25n 0.0510 24.45n 0.1002 24.5n 0.1152 24.7n 0.1797 24.8n 0.2174
+ 24.9n 0.2581 25n 0.3014 25.1n 0.3474 25.2n 0.3958 25.3n 0.4458 25.6n 0.6007 25.7n 0.6506 25.8n 0.6970
+ 25.85n 0.7188 26n 0.7756 26.05n 0.7939 26.25n 0.8459 26.3n 0.8579 26.45n 0.8835 26.55n 0.8966 26.65n 0.9072
+ 26.8n 0.9199 26.9n 0.9270 27.05n 0.9359 27.25n 0.9458 27.5n 0.9555 27.75n 0.9630 27.95n 0.9677 28.2n 0.9723
+ 28.8n 0.9806 29.2n 0.9849 29.95n 0.9908 30.6n 0.9941 31.4n 0.9965 33.65n 0.9987 39.45n 0.9991 39.5n 1.0006
+ 39.55n 1.0056 39.65n 1.0111 39.7n 1.0128 39.75n 1.0134 39.8n 1.0119 39.85n 1.0081 39.9n 1.0024 39.95n 0.9947
+ 40n 0.9855 40.05n 0.9781 40.1n 0.9748 40.15n 0.9751 40.2n 0.9787 40.3n 0.9880 40.35n 0.9917 40.4n 0.9943
+ 40.45n 0.9952 40.5n 0.9909 40.55n 0.9889 40.7n 0.9954 40.8n 0.9970 41.05n 0.9983 41.7n 0.9990 41.75n 0.9979
+ 41.8n 0.9880 41.85n 0.9903 41.9n 1.0013 41.95n 1.0045 42.05n 1.0007 42.2n 0.9990 42.25n 1.0005 42.4n 1.0098
+ 42.45n 1.0113 42.75n 1.0044 42.9n 1.0023 43.15n 1.0007 43.5n 1.0000 51.1n 0.9990 51.95n 0.9997 52.9n 1.0024
+ 53.05n 1.0040 53.4n 1.0115 53.65n 1.0142 53.9n 1.0145 53.95n 1.0135 54.1n 1.0080 54.15n 1.0055 54.25n 0.9916
+ 54.3n 0.9787 54.35n 0.9618 54.45n 0.9193 54.55n 0.8679 54.6n 0.8437 54.65n 0.8219 54.7n 0.8027 54.75n 0.7851
+ 54.8n 0.7704 54.85n 0.7567 55n 0.7179 55.05n 0.7036 55.1n 0.6883 55.2n 0.6544 55.4n 0.5825 55.55n 0.5300
+ 55.6n 0.5129 55.8n 0.4471 56.1n 0.3519 56.25n 0.3070 56.35n 0.2792 56.45n 0.2530 56.6n 0.2166 56.7n 0.1937
+ 56.85n 0.1620 56.95n 0.1428 57.1n 0.1172 57.35n 0.0838 57.5n 0.0687 57.65n 0.0566 57.8n 0.0470 57.95n 0.0394
+ 58.1n 0.0335 58.3n 0.0276 58.95n 0.0131 59.15n 0.0099 59.45n 0.0067 60.05n 0.0037 61.15n 0.0021 62.5n 0.0016) r=0
Vvrb_ff_hot vrb_ff_hot 0 pwl(
+ 0n 0.9966 1.25n 0.9985 2.2n 0.9990 8.2n 0.9992 8.25n 1.0004 8.3n 1.0054 8.4n 1.0106 8.45n 1.0122
+ 8.5n 1.0128 8.55n 1.0117 8.6n 1.0084 8.65n 1.0032 8.7n 0.9959 8.75n 0.9870 8.8n 0.9791 8.85n 0.9752
+ 8.9n 0.9749 8.95n 0.9779 9.05n 0.9872 9.1n 0.9911 9.15n 0.9939 9.2n 0.9954 9.3n 0.9895 9.45n 0.9968
+ 9.55n 0.9985 10.45n 0.9991 10.5n 0.9984 10.55n 0.9885 10.6n 0.9899 10.65n 1.0011 10.7n 1.0052 10.8n 1.0012
+ 10.95n 0.9984 11n 0.9998 11.1n 1.0064 11.15n 1.0091 11.2n 1.0107 11.25n 1.0104 11.4n 1.0063 11.6n 1.0027
+ 11.85n 1.0008 12.1n 1.0001 19.7n 0.9991 20.8n 0.9999 21.75n 1.0029 21.9n 1.0051 22.25n 1.0122 22.5n 1.0146
+ 22.85n 1.0115 22.95n 1.0048 23n 0.9996 23.05n 0.9910 23.1n 0.9781 23.15n 0.9624 23.2n 0.9409 23.25n 0.9182
+ 23.35n 0.8677 23.4n 0.8439 23.45n 0.8219 23.5n 0.8023 23.55n 0.7854 23.6n 0.7705 23.8n 0.7179 23.85n 0.7036
+ 23.9n 0.6882 24n 0.6544 24.25n 0.5646 24.45n 0.4960 24.7n 0.4146 24.85n 0.3670 24.95n 0.3362 25.1n 0.2927
+ 25.2n 0.2659 25.3n 0.2403 25.45n 0.2047 25.6n 0.1719 25.7n 0.1517 25.85n 0.1250 26.05n 0.0954 26.3n 0.0682
+ 26.45n 0.0561 26.65n 0.0437 26.9n 0.0331 27.2n 0.0248 27.7n 0.0139 27.95n 0.0098 28.2n 0.0070 28.5n 0.0050
+ 29.2n 0.0029 29.9n 0.0020 39.45n 0.0008 39.5n 0.0020 39.55n 0.0046 39.65n 0.0051 39.75n 0.0042 40n -0.0065
+ 40.05n -0.0066 40.25n 0.0003 40.4n 0.0015 40.45n 0.0007 40.5n -0.0025 40.55n -0.0020 40.65n 0.0007 40.75n 0.0013
+ 41.7n 0.0009 41.75n -0.0001 41.8n -0.0054 41.9n 0.0055 42n 0.0009 42.2n 0.0004 42.4n 0.0047 42.45n 0.0047
+ 42.6n 0.0016 42.8n 0.0006 50.85n 0.0009 53.9n -0.0002 54.25n -0.0018 54.35n -0.0038 54.65n -0.0121 54.8n -0.0135
+ 54.9n -0.0123 54.95n -0.0107 55.05n -0.0054 55.1n -0.0015 55.15n 0.0033 55.25n 0.0153 55.35n 0.0314 55.4n 0.0403
+ 55.55n 0.0731 55.6n 0.0855 55.85n 0.1601 56.05n 0.2349 56.1n 0.2553 56.15n 0.2767 56.25n 0.3212 56.35n 0.3684
+ 56.45n 0.4175 56.55n 0.4684 56.85n 0.6233 56.95n 0.6721 57.1n 0.7384 57.3n 0.8067 57.35n 0.8229 57.5n 0.8582
+ 57.6n 0.8764 57.7n 0.8912 57.8n 0.9033 57.95n 0.9175 58.1n 0.9286 58.3n 0.9403 58.5n 0.9496 58.7n 0.9572
+ 58.95n 0.9645 59.15n 0.9689 59.45n 0.9742 59.75n 0.9784 60.55n 0.9870 61.15n 0.9915 61.9n 0.9950 62.5n 0.9966) r=0
Vjoined_ff_hot joined_ff_hot 0 pwl(
+ 0n 1.0000 8.57n 0.9998 8.62n 0.9690 8.67n 0.9033 8.72n 0.8006 8.78n 0.6342 8.82n 0.4935 8.87n 0.3038
+ 8.92n 0.1530 8.97n 0.0662 9.02n 0.0281 9.08n 0.0095 9.26n 0.0004 10.42n 0.0000 10.81n 0.0000 10.84n 0.0054
+ 10.88n 0.0460 10.92n 0.1217 10.96n 0.2275 11.05n 0.4976 11.11n 0.6590 11.19n 0.8111 11.24n 0.8768 11.31n 0.9355
+ 11.4n 0.9729 11.49n 0.9894 11.59n 0.9962 31.25n 1.0000) r=0
Vjoinedb_ff_hot joinedb_ff_hot 0 pwl(
+ 0n 1.0000 8.24n 0.9995 8.26n 0.9894 8.29n 0.9589 8.4n 0.8311 8.47n 0.7410 8.52n 0.6605 8.57n 0.5526
+ 8.67n 0.2868 8.73n 0.1654 8.78n 0.0992 8.82n 0.0646 8.87n 0.0385 8.97n 0.0142 9.13n 0.0026 10.54n 0.0000
+ 10.67n 0.0000 10.68n 0.0044 10.71n 0.0409 10.74n 0.1014 10.77n 0.1876 10.8n 0.2951 10.87n 0.5661 10.88n 0.5981
+ 10.92n 0.6979 10.96n 0.7581 11n 0.8011 11.05n 0.8412 11.11n 0.8776 11.25n 0.9312 11.48n 0.9755 11.71n 0.9920
+ 12.42n 0.9998 31.25n 1.0000) r=0
Vequalise_ff_hot equalise_ff_hot 0 pwl(
+ 0n 0.0000 8.83n 0.0001 8.87n 0.0232 8.92n 0.1004 8.97n 0.2026 9.08n 0.4463 9.13n 0.5463 9.19n 0.6493
+ 9.23n 0.7043 9.29n 0.7722 9.36n 0.8350 9.41n 0.8706 9.53n 0.9293 9.63n 0.9584 9.78n 0.9818 10.03n 0.9961
+ 10.45n 1.0000 10.48n 1.0000 10.5n 0.9846 10.52n 0.8966 10.54n 0.7395 10.55n 0.6476 10.58n 0.3385 10.6n 0.1655
+ 10.62n 0.0752 10.63n 0.0457 10.65n 0.0172 10.7n 0.0050 31.25n 0.0000) r=0
Vequaliseb_ff_hot equaliseb_ff_hot 0 pwl(
+ 0n 0.0000 9.03n 0.0000 9.07n 0.0249 9.08n 0.0394 9.12n 0.1403 9.13n 0.1764 9.19n 0.4950 9.22n 0.6696
+ 9.23n 0.7133 9.26n 0.8274 9.29n 0.9050 9.33n 0.9610 9.37n 0.9851 9.46n 0.9983 10.14n 1.0000 10.57n 1.0000
+ 10.58n 0.9943 10.6n 0.9560 10.62n 0.8952 10.65n 0.7854 10.68n 0.6383 10.73n 0.3109 10.74n 0.2547 10.77n 0.1274
+ 10.81n 0.0452 10.84n 0.0186 10.92n 0.0017 31.25n 0.0000) r=0
Vstrobe_ff_hot strobe_ff_hot 0 pwl(
+ 0n 0.0000 7.28n 0.0000 7.62n 0.0263 7.72n 0.0713 7.78n 0.1413 7.84n 0.2686 7.88n 0.3777 7.92n 0.5004
+ 8n 0.7829 8.03n 0.8728 8.05n 0.9167 8.07n 0.9464 8.09n 0.9667 8.12n 0.9835 8.18n 0.9946 8.35n 0.9990
+ 10.02n 1.0000 23.17n 0.9996 23.26n 0.9888 23.32n 0.9692 23.37n 0.9375 23.43n 0.8740 23.49n 0.7556 23.55n 0.5841
+ 23.6n 0.4145 23.67n 0.1576 23.7n 0.0804 23.72n 0.0499 23.74n 0.0304 23.77n 0.0143 23.81n 0.0056 24.25n 0.0001
+ 31.25n 0.0000) r=0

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
