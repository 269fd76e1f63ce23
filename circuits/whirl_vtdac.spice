* ======================================================================
* whirl_vtdac.spice  Tune-voltage hold: tap ladder, buffer, comparator
* ======================================================================

.subckt whirl_vtdac vtune code5 code4 code3 code2 code1 code0 vhold vt_above vdd vss

* ---- Tap ladder -----------------------------------------------------
* 126 equal units from vss to vdd. Tap k sits above 28 + k units, so it
* is (28 + k)/126 of vdd: 0.400 V plus 14.29 mV a step at 1.8 V. Every
* segment is the same unit, so the contact heads scale with the count
* and the ratio holds over corners.

XR1    vss    b1     vss  sky130_fd_pr__res_high_po_1p41 l=5
* 1.43 k unit, 10 uA, so a mid tap drives the selector from 45 k
XR2    b1     b2     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR3    b2     b3     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR4    b3     b4     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR5    b4     b5     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR6    b5     b6     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR7    b6     b7     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR8    b7     b8     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR9    b8     b9     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR10   b9     b10    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR11   b10    b11    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR12   b11    b12    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR13   b12    b13    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR14   b13    b14    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR15   b14    b15    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR16   b15    b16    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR17   b16    b17    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR18   b17    b18    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR19   b18    b19    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR20   b19    b20    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR21   b20    b21    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR22   b21    b22    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR23   b22    b23    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR24   b23    b24    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR25   b24    b25    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR26   b25    b26    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR27   b26    b27    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR28   b27    t0     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR29   t0     t1     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR30   t1     t2     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR31   t2     t3     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR32   t3     t4     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR33   t4     t5     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR34   t5     t6     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR35   t6     t7     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR36   t7     t8     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR37   t8     t9     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR38   t9     t10    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR39   t10    t11    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR40   t11    t12    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR41   t12    t13    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR42   t13    t14    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR43   t14    t15    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR44   t15    t16    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR45   t16    t17    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR46   t17    t18    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR47   t18    t19    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR48   t19    t20    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR49   t20    t21    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR50   t21    t22    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR51   t22    t23    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR52   t23    t24    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR53   t24    t25    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR54   t25    t26    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR55   t26    t27    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR56   t27    t28    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR57   t28    t29    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR58   t29    t30    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR59   t30    t31    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR60   t31    t32    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR61   t32    t33    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR62   t33    t34    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR63   t34    t35    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR64   t35    t36    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR65   t36    t37    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR66   t37    t38    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR67   t38    t39    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR68   t39    t40    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR69   t40    t41    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR70   t41    t42    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR71   t42    t43    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR72   t43    t44    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR73   t44    t45    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR74   t45    t46    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR75   t46    t47    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR76   t47    t48    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR77   t48    t49    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR78   t49    t50    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR79   t50    t51    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR80   t51    t52    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR81   t52    t53    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR82   t53    t54    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR83   t54    t55    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR84   t55    t56    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR85   t56    t57    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR86   t57    t58    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR87   t58    t59    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR88   t59    t60    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR89   t60    t61    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR90   t61    t62    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR91   t62    t63    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR92   t63    u1     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR93   u1     u2     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR94   u2     u3     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR95   u3     u4     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR96   u4     u5     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR97   u5     u6     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR98   u6     u7     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR99   u7     u8     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR100  u8     u9     vss  sky130_fd_pr__res_high_po_1p41 l=5
XR101  u9     u10    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR102  u10    u11    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR103  u11    u12    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR104  u12    u13    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR105  u13    u14    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR106  u14    u15    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR107  u15    u16    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR108  u16    u17    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR109  u17    u18    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR110  u18    u19    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR111  u19    u20    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR112  u20    u21    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR113  u21    u22    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR114  u22    u23    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR115  u23    u24    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR116  u24    u25    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR117  u25    u26    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR118  u26    u27    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR119  u27    u28    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR120  u28    u29    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR121  u29    u30    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR122  u30    u31    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR123  u31    u32    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR124  u32    u33    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR125  u33    u34    vss  sky130_fd_pr__res_high_po_1p41 l=5
XR126  u34    vdd    vss  sky130_fd_pr__res_high_po_1p41 l=5

* ---- Bias ------------------------------------------------------------
XRb     vdd    nbias  vss  sky130_fd_pr__res_high_po_0p35 l=400
* 373 k, about 3 uA at 1.8 V
XMb1    nbias  nbias  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long unit, so every tail copies it within a few percent
XMb2    pbias  nbias  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3    pbias  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- Cascode bias ---------------------------------------------------
XMq1   vcb    pbias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMq2   vcb    vcb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* narrow diode sets vcb near 0.85 V, 0.2 V of drain for the mirror
XMq3   vct    nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq4   vct    vct    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Code drivers ----------------------------------------------------
XIc0    code0 vss vss vdd vdd cb0 sky130_fd_sc_hd__inv_1
XJc0    cb0   vss vss vdd vdd c0  sky130_fd_sc_hd__inv_1
XIc1    code1 vss vss vdd vdd cb1 sky130_fd_sc_hd__inv_1
XJc1    cb1   vss vss vdd vdd c1  sky130_fd_sc_hd__inv_1
XIc2    code2 vss vss vdd vdd cb2 sky130_fd_sc_hd__inv_1
XJc2    cb2   vss vss vdd vdd c2  sky130_fd_sc_hd__inv_1
XIc3    code3 vss vss vdd vdd cb3 sky130_fd_sc_hd__inv_1
XJc3    cb3   vss vss vdd vdd c3  sky130_fd_sc_hd__inv_1
XIc4    code4 vss vss vdd vdd cb4 sky130_fd_sc_hd__inv_1
XJc4    cb4   vss vss vdd vdd c4  sky130_fd_sc_hd__inv_1
XIc5    code5 vss vss vdd vdd cb5 sky130_fd_sc_hd__inv_1
XJc5    cb5   vss vss vdd vdd c5  sky130_fd_sc_hd__inv_1

* ---- Tap selector ----------------------------------------------------
* Binary tree of transmission gates, code0 nearest the ladder. Low-Vt
* devices on both sides, because at ss, -40 C and 1.71 V a standard-Vt
* gate passing a mid-rail tap has both devices near threshold. Twice the
* minimum width halves the series resistance of the six levels, which
* with the ladder sets the settling after a code change.

XN1_0a n1_0   cb0 t0     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_0a n1_0   c0  t0     vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_0b n1_0   c0  t1     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_0b n1_0   cb0 t1     vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_1a n1_1   cb0 t2     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_1a n1_1   c0  t2     vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_1b n1_1   c0  t3     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_1b n1_1   cb0 t3     vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_2a n1_2   cb0 t4     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_2a n1_2   c0  t4     vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_2b n1_2   c0  t5     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_2b n1_2   cb0 t5     vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_3a n1_3   cb0 t6     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_3a n1_3   c0  t6     vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_3b n1_3   c0  t7     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_3b n1_3   cb0 t7     vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_4a n1_4   cb0 t8     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_4a n1_4   c0  t8     vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_4b n1_4   c0  t9     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_4b n1_4   cb0 t9     vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_5a n1_5   cb0 t10    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_5a n1_5   c0  t10    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_5b n1_5   c0  t11    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_5b n1_5   cb0 t11    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_6a n1_6   cb0 t12    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_6a n1_6   c0  t12    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_6b n1_6   c0  t13    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_6b n1_6   cb0 t13    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_7a n1_7   cb0 t14    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_7a n1_7   c0  t14    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_7b n1_7   c0  t15    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_7b n1_7   cb0 t15    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_8a n1_8   cb0 t16    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_8a n1_8   c0  t16    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_8b n1_8   c0  t17    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_8b n1_8   cb0 t17    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_9a n1_9   cb0 t18    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_9a n1_9   c0  t18    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_9b n1_9   c0  t19    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_9b n1_9   cb0 t19    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_10a n1_10  cb0 t20    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_10a n1_10  c0  t20    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_10b n1_10  c0  t21    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_10b n1_10  cb0 t21    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_11a n1_11  cb0 t22    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_11a n1_11  c0  t22    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_11b n1_11  c0  t23    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_11b n1_11  cb0 t23    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_12a n1_12  cb0 t24    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_12a n1_12  c0  t24    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_12b n1_12  c0  t25    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_12b n1_12  cb0 t25    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_13a n1_13  cb0 t26    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_13a n1_13  c0  t26    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_13b n1_13  c0  t27    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_13b n1_13  cb0 t27    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_14a n1_14  cb0 t28    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_14a n1_14  c0  t28    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_14b n1_14  c0  t29    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_14b n1_14  cb0 t29    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_15a n1_15  cb0 t30    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_15a n1_15  c0  t30    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_15b n1_15  c0  t31    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_15b n1_15  cb0 t31    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_16a n1_16  cb0 t32    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_16a n1_16  c0  t32    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_16b n1_16  c0  t33    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_16b n1_16  cb0 t33    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_17a n1_17  cb0 t34    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_17a n1_17  c0  t34    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_17b n1_17  c0  t35    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_17b n1_17  cb0 t35    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_18a n1_18  cb0 t36    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_18a n1_18  c0  t36    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_18b n1_18  c0  t37    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_18b n1_18  cb0 t37    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_19a n1_19  cb0 t38    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_19a n1_19  c0  t38    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_19b n1_19  c0  t39    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_19b n1_19  cb0 t39    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_20a n1_20  cb0 t40    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_20a n1_20  c0  t40    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_20b n1_20  c0  t41    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_20b n1_20  cb0 t41    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_21a n1_21  cb0 t42    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_21a n1_21  c0  t42    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_21b n1_21  c0  t43    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_21b n1_21  cb0 t43    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_22a n1_22  cb0 t44    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_22a n1_22  c0  t44    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_22b n1_22  c0  t45    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_22b n1_22  cb0 t45    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_23a n1_23  cb0 t46    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_23a n1_23  c0  t46    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_23b n1_23  c0  t47    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_23b n1_23  cb0 t47    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_24a n1_24  cb0 t48    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_24a n1_24  c0  t48    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_24b n1_24  c0  t49    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_24b n1_24  cb0 t49    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_25a n1_25  cb0 t50    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_25a n1_25  c0  t50    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_25b n1_25  c0  t51    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_25b n1_25  cb0 t51    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_26a n1_26  cb0 t52    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_26a n1_26  c0  t52    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_26b n1_26  c0  t53    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_26b n1_26  cb0 t53    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_27a n1_27  cb0 t54    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_27a n1_27  c0  t54    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_27b n1_27  c0  t55    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_27b n1_27  cb0 t55    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_28a n1_28  cb0 t56    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_28a n1_28  c0  t56    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_28b n1_28  c0  t57    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_28b n1_28  cb0 t57    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_29a n1_29  cb0 t58    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_29a n1_29  c0  t58    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_29b n1_29  c0  t59    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_29b n1_29  cb0 t59    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_30a n1_30  cb0 t60    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_30a n1_30  c0  t60    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_30b n1_30  c0  t61    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_30b n1_30  cb0 t61    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_31a n1_31  cb0 t62    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_31a n1_31  c0  t62    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1_31b n1_31  c0  t63    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1_31b n1_31  cb0 t63    vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

XN2_0a n2_0   cb1 n1_0   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_0a n2_0   c1  n1_0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_0b n2_0   c1  n1_1   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_0b n2_0   cb1 n1_1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_1a n2_1   cb1 n1_2   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_1a n2_1   c1  n1_2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_1b n2_1   c1  n1_3   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_1b n2_1   cb1 n1_3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_2a n2_2   cb1 n1_4   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_2a n2_2   c1  n1_4   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_2b n2_2   c1  n1_5   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_2b n2_2   cb1 n1_5   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_3a n2_3   cb1 n1_6   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_3a n2_3   c1  n1_6   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_3b n2_3   c1  n1_7   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_3b n2_3   cb1 n1_7   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_4a n2_4   cb1 n1_8   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_4a n2_4   c1  n1_8   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_4b n2_4   c1  n1_9   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_4b n2_4   cb1 n1_9   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_5a n2_5   cb1 n1_10  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_5a n2_5   c1  n1_10  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_5b n2_5   c1  n1_11  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_5b n2_5   cb1 n1_11  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_6a n2_6   cb1 n1_12  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_6a n2_6   c1  n1_12  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_6b n2_6   c1  n1_13  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_6b n2_6   cb1 n1_13  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_7a n2_7   cb1 n1_14  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_7a n2_7   c1  n1_14  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_7b n2_7   c1  n1_15  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_7b n2_7   cb1 n1_15  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_8a n2_8   cb1 n1_16  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_8a n2_8   c1  n1_16  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_8b n2_8   c1  n1_17  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_8b n2_8   cb1 n1_17  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_9a n2_9   cb1 n1_18  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_9a n2_9   c1  n1_18  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_9b n2_9   c1  n1_19  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_9b n2_9   cb1 n1_19  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_10a n2_10  cb1 n1_20  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_10a n2_10  c1  n1_20  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_10b n2_10  c1  n1_21  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_10b n2_10  cb1 n1_21  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_11a n2_11  cb1 n1_22  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_11a n2_11  c1  n1_22  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_11b n2_11  c1  n1_23  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_11b n2_11  cb1 n1_23  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_12a n2_12  cb1 n1_24  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_12a n2_12  c1  n1_24  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_12b n2_12  c1  n1_25  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_12b n2_12  cb1 n1_25  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_13a n2_13  cb1 n1_26  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_13a n2_13  c1  n1_26  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_13b n2_13  c1  n1_27  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_13b n2_13  cb1 n1_27  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_14a n2_14  cb1 n1_28  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_14a n2_14  c1  n1_28  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_14b n2_14  c1  n1_29  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_14b n2_14  cb1 n1_29  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_15a n2_15  cb1 n1_30  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_15a n2_15  c1  n1_30  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2_15b n2_15  c1  n1_31  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2_15b n2_15  cb1 n1_31  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

XN3_0a n3_0   cb2 n2_0   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_0a n3_0   c2  n2_0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3_0b n3_0   c2  n2_1   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_0b n3_0   cb2 n2_1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3_1a n3_1   cb2 n2_2   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_1a n3_1   c2  n2_2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3_1b n3_1   c2  n2_3   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_1b n3_1   cb2 n2_3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3_2a n3_2   cb2 n2_4   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_2a n3_2   c2  n2_4   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3_2b n3_2   c2  n2_5   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_2b n3_2   cb2 n2_5   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3_3a n3_3   cb2 n2_6   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_3a n3_3   c2  n2_6   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3_3b n3_3   c2  n2_7   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_3b n3_3   cb2 n2_7   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3_4a n3_4   cb2 n2_8   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_4a n3_4   c2  n2_8   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3_4b n3_4   c2  n2_9   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_4b n3_4   cb2 n2_9   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3_5a n3_5   cb2 n2_10  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_5a n3_5   c2  n2_10  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3_5b n3_5   c2  n2_11  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_5b n3_5   cb2 n2_11  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3_6a n3_6   cb2 n2_12  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_6a n3_6   c2  n2_12  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3_6b n3_6   c2  n2_13  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_6b n3_6   cb2 n2_13  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3_7a n3_7   cb2 n2_14  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_7a n3_7   c2  n2_14  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3_7b n3_7   c2  n2_15  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3_7b n3_7   cb2 n2_15  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

XN4_0a n4_0   cb3 n3_0   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP4_0a n4_0   c3  n3_0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4_0b n4_0   c3  n3_1   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP4_0b n4_0   cb3 n3_1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4_1a n4_1   cb3 n3_2   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP4_1a n4_1   c3  n3_2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4_1b n4_1   c3  n3_3   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP4_1b n4_1   cb3 n3_3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4_2a n4_2   cb3 n3_4   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP4_2a n4_2   c3  n3_4   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4_2b n4_2   c3  n3_5   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP4_2b n4_2   cb3 n3_5   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4_3a n4_3   cb3 n3_6   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP4_3a n4_3   c3  n3_6   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4_3b n4_3   c3  n3_7   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP4_3b n4_3   cb3 n3_7   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

XN5_0a n5_0   cb4 n4_0   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP5_0a n5_0   c4  n4_0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN5_0b n5_0   c4  n4_1   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP5_0b n5_0   cb4 n4_1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN5_1a n5_1   cb4 n4_2   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP5_1a n5_1   c4  n4_2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN5_1b n5_1   c4  n4_3   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP5_1b n5_1   cb4 n4_3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

XN6_0a sel    cb5 n5_0   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP6_0a sel    c5  n5_0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN6_0b sel    c5  n5_1   vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP6_0b sel    cb5 n5_1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- Preset buffer ---------------------------------------------------
* Two-stage follower: complementary input pairs folded into one cascoded
* summing circuit, whose output (stage1) drives a PMOS common-source
* output against a 24 uA sink. The loop gain of 59 to 75 dB leaves an
* output resistance of ohms, so with the preset closed vtune lags the
* tap only by the preset switch's drop, and the output sources over
* 0.5 mA into a discharged filter. The PMOS pair carries the low taps
* and the NMOS pair the high taps.

XMnt   nt     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 12 uA tail, 4 units
XMn1   fb     sel    nt     vss  sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* low Vt, so the pair conducts from about 0.6 V at ss and -40 C, and
* small gates, because the selector drives them
XMn2   fa     vhold  nt     vss  sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMpt   pt     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 12 uA tail, 4 units
XMp1   gb     sel    pt     vdd  sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* low Vt, so the pair conducts up to about 1 V at ss and -40 C
XMp2   ga     vhold  pt     vdd  sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* summing circuit
XMt1   fa     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
* 15 uA, above the NMOS pair's whole tail
XMt2   fb     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMtc1  mir    vct    fa     vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtc2  stage1 vct    fb     vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMmc1  mir    vcb    ga     vss  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMmc2  stage1 vcb    gb     vss  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMm1   ga     mir    vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long mirror, because its mismatch adds to the follower's offset
XMm2   gb     mir    vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
XMpo   vhold  stage1 vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* standard Vt. A low-Vt device sits within 0.1 V of vdd at ff and
* 125 C and leaves the summing circuit no headroom.
XMno   vhold  nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 24 uA sink, 8 units. A class-AB stage whose PMOS control sits on two
* stacked gate voltages lost its quiescent current at ss, -40 C and
* 1.71 V, and oscillated.

* compensation
XCc    comp   vhold  sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
* 0.68 pF
XRz    stage1 comp   vss  sky130_fd_pr__res_high_po_0p35 l=6
* about 6 k, near 1/gm of XMpo, cancels the Miller zero
XCh    vhold  vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* 0.45 pF

* ---- Comparator ------------------------------------------------------
* Complementary pairs with diode loads, their branch currents mirrored
* into one summing node cz. No pair device sits on cz, so cz swings
* rail to rail at every input level and the second stage trips at the
* same balance from a 0.4 V to a 1.3 V tap.
*
* The reference is vhold through Rh. A 0.1 uA loop through Rh moves it
* by about 2.5 mV either way, which gives the hysteresis. The source and
* the sink stay on and only swap ends of Rh, because a switched current
* into vhold would move the held level with the comparator's state.

XRh     vhold  vref   vss  sky130_fd_pr__res_high_po_0p35 l=20
* 19.5 k

XMct    ct     nbias  vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 12 uA tail, for speed at a few mV of overdrive
XMc1    cd1    vtune  ct   vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc2    cd2    vref   ct   vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc3    cd1    cd1    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low-Vt diodes keep the pair saturated with a 1.3 V tap at 1.71 V, and
* every mirror is 4 um long because its mismatch adds to the offset
XMc4    cd2    cd2    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMdt    dt     pbias  vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 12 uA tail
XMd1    dd1    vtune  dt   vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMd2    dd2    vref   dt   vdd  sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMd3    dd1    dd1    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low-Vt diodes keep the pair saturated with a 0.4 V tap
XMd4    dd2    dd2    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vtune side of the NMOS pair and vref side of the PMOS pair source
* into cz, the other two sink from it
XMs1    cz     cd1    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs2    cz     dd1    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs3    cm2    cd2    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs4    cm2    cm2    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs5    cz     cm2    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs6    dm2    dd2    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs7    dm2    dm2    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs8    cz     dm2    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMe1    ca     cz     vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long gain stage keeps the crossover current small
XMe2    ca     cz     vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMe3    vt_above ca   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe4    vt_above ca   vss  vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

XMh1    hs1    pbias  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small current, so the source and sink mismatch moves vhold little
XMh2    vref   vt_above hs1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh3    vhold  ca     hs1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh4    hs2    nbias  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* both currents scale with 1/XRb, so the hysteresis holds over the poly
* corners
XMh5    vref   vt_above hs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh6    vhold  ca     hs2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- Wire loads ------------------------------------------------------
* 160 um tree span for the code lines and the upper tree nodes
Cwc0    c0     vss  32f
Cwb0    cb0    vss  32f
Cwc1    c1     vss  32f
Cwb1    cb1    vss  32f
Cwc2    c2     vss  32f
Cwb2    cb2    vss  32f
Cwc3    c3     vss  32f
Cwb3    cb3    vss  32f
Cwc4    c4     vss  32f
Cwb4    cb4    vss  32f
Cwc5    c5     vss  32f
Cwb5    cb5    vss  32f
Cwn40   n4_0   vss  8f
Cwn41   n4_1   vss  8f
Cwn42   n4_2   vss  8f
Cwn43   n4_3   vss  8f
Cwn50   n5_0   vss  16f
Cwn51   n5_1   vss  16f
Cwsel   sel    vss  32f
* 200 um to the pump preset switch
Cwvh    vhold  vss  40f
* 100 um from the filter
Cwvt    vtune  vss  20f
* 300 um to the controller
Cwva    vt_above vss 60f

.ends whirl_vtdac
