* macsig modulator

.include int1_core.spice

.subckt macsig VDD VSS VREF IBIAS CLK INP INN TEST BS

* Bias and common mode
xbias VDD VSS IBIAS VCM IB1 IB2 IB3 IB4 bias

* Clock, strobe and steering
xclock VDD VSS CLK CK PH STROBE Q P PB N NB EQ EQB BS clockgen

* Cosine reference
xcosine VDD VSS VREF CK IB3 IB4 VR VRB PH cosine_ref

* Loop filter
xint1 VDD VSS INP INN TEST VCM IB1 VR VRB P PB N NB EQ EQB Y1P Y1N int1_core
xint2 VDD VSS Y1P Y1N VCM IB2 VR VRB P PB N NB EQ EQB Y2P Y2N int2

* Quantizer
xcomparator VDD VSS Y2P Y2N STROBE Q QB comparator

* Estimated wire loads
Cw_vcm VCM VSS 20f
Cw_ib1 IB1 VSS 15f
Cw_ib2 IB2 VSS 15f
Cw_ib3 IB3 VSS 15f
Cw_ib4 IB4 VSS 15f
Cw_ck CK VSS 10f
Cw_ph PH VSS 10f
Cw_strobe STROBE VSS 10f
Cw_q Q VSS 5f
Cw_qb QB VSS 5f
Cw_p P VSS 25f
Cw_pb PB VSS 25f
Cw_n N VSS 25f
Cw_nb NB VSS 25f
Cw_eq EQ VSS 20f
Cw_eqb EQB VSS 20f
Cw_vr VR VSS 40f
Cw_vrb VRB VSS 40f
Cw_y1p Y1P VSS 10f
Cw_y1n Y1N VSS 10f
Cw_y2p Y2P VSS 10f
Cw_y2n Y2N VSS 10f
.ends
