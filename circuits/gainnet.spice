* -----------------------------------------------------------------------------
* gainnet.spice : feedback divider for gain 51
* -----------------------------------------------------------------------------

.subckt gainnet out fb vref vss

* R1, one unit beside six in series, 6/7 of a unit
* The gain follows the plate current down to 1.7 mA through R1 alone, so R2
* and with it the offset DAC's step at the output stay.
XR1    fb   vref vss sky130_fd_pr__res_high_po w=2.85 l=7.5   $ 1.0 kohm unit, 4 nV/rtHz with R2
XR1_1  fb   q1   vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR1_2  q1   q2   vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR1_3  q2   q3   vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR1_4  q3   q4   vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR1_5  q4   q5   vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR1_6  q5   vref vss sky130_fd_pr__res_high_po w=2.85 l=7.5

* R2, 43 units
XR2_01 out  r01  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_02 r01  r02  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_03 r02  r03  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_04 r03  r04  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_05 r04  r05  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_06 r05  r06  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_07 r06  r07  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_08 r07  r08  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_09 r08  r09  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_10 r09  r10  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_11 r10  r11  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_12 r11  r12  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_13 r12  r13  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_14 r13  r14  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_15 r14  r15  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_16 r15  r16  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_17 r16  r17  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_18 r17  r18  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_19 r18  r19  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_20 r19  r20  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_21 r20  r21  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_22 r21  r22  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_23 r22  r23  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_24 r23  r24  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_25 r24  r25  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_26 r25  r26  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_27 r26  r27  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_28 r27  r28  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_29 r28  r29  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_30 r29  r30  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_31 r30  r31  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_32 r31  r32  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_33 r32  r33  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_34 r33  r34  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_35 r34  r35  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_36 r35  r36  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_37 r36  r37  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_38 r37  r38  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_39 r38  r39  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_40 r39  r40  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_41 r40  r41  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_42 r41  r42  vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR2_43 r42  fb   vss sky130_fd_pr__res_high_po w=2.85 l=7.5

* wire loads
Cwq1   q1   vss  2f
Cwq2   q2   vss  2f
Cwq3   q3   vss  2f
Cwq4   q4   vss  2f
Cwq5   q5   vss  2f
Cwr01  r01  vss  2f
Cwr02  r02  vss  2f
Cwr03  r03  vss  2f
Cwr04  r04  vss  2f
Cwr05  r05  vss  2f
Cwr06  r06  vss  2f
Cwr07  r07  vss  2f
Cwr08  r08  vss  2f
Cwr09  r09  vss  2f
Cwr10  r10  vss  2f
Cwr11  r11  vss  2f
Cwr12  r12  vss  2f
Cwr13  r13  vss  2f
Cwr14  r14  vss  2f
Cwr15  r15  vss  2f
Cwr16  r16  vss  2f
Cwr17  r17  vss  2f
Cwr18  r18  vss  2f
Cwr19  r19  vss  2f
Cwr20  r20  vss  2f
Cwr21  r21  vss  2f
Cwr22  r22  vss  2f
Cwr23  r23  vss  2f
Cwr24  r24  vss  2f
Cwr25  r25  vss  2f
Cwr26  r26  vss  2f
Cwr27  r27  vss  2f
Cwr28  r28  vss  2f
Cwr29  r29  vss  2f
Cwr30  r30  vss  2f
Cwr31  r31  vss  2f
Cwr32  r32  vss  2f
Cwr33  r33  vss  2f
Cwr34  r34  vss  2f
Cwr35  r35  vss  2f
Cwr36  r36  vss  2f
Cwr37  r37  vss  2f
Cwr38  r38  vss  2f
Cwr39  r39  vss  2f
Cwr40  r40  vss  2f
Cwr41  r41  vss  2f
Cwr42  r42  vss  2f

.ends gainnet
