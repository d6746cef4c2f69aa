* ---------------------------------------------------------------------------
* tree.sp  switch tree from the trim string's taps to VREF
* ---------------------------------------------------------------------------
* Written by tree.py.
.subckt tree T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79
+ T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95
+ T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111
+ T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127
+ S0 S1 S2 S3 S4 S5 S6 SB0 SB1 SB2 SB3 SB4 SB5 SB6 VREF VSS

* 254 native NMOS switches, w=4 l=1, body at VSS
* NMOS, because a PMOS passing 1.26 V from VSS is nearly off when cold.
* The gates swing to VH, about 2.0 V, which does not follow VDD. At that
* level w=4 keeps the seven in series at 23 kOhm at tt and 29 kOhm at
* ff_hot. Native rather than nfet_g5v0d10v5, because its junctions leak
* far less when hot. The tree moves VREF by 0.13 mV at
* ff_hot, where a g5v0d10v5 tree of w=4 l=0.5 moved it by 0.73 mV. With
* no drain current neither device's channel noise is 4kTR in .noise, so
* a noise bench counts the tree as its on-resistance from the operating
* point.

* Level 0, S0 and SB0
xs0_0      T0     SB0  L1_0   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_1      T1     S0   L1_0   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_2      T2     SB0  L1_1   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_3      T3     S0   L1_1   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_4      T4     SB0  L1_2   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_5      T5     S0   L1_2   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_6      T6     SB0  L1_3   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_7      T7     S0   L1_3   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_8      T8     SB0  L1_4   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_9      T9     S0   L1_4   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_10     T10    SB0  L1_5   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_11     T11    S0   L1_5   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_12     T12    SB0  L1_6   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_13     T13    S0   L1_6   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_14     T14    SB0  L1_7   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_15     T15    S0   L1_7   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_16     T16    SB0  L1_8   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_17     T17    S0   L1_8   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_18     T18    SB0  L1_9   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_19     T19    S0   L1_9   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_20     T20    SB0  L1_10  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_21     T21    S0   L1_10  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_22     T22    SB0  L1_11  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_23     T23    S0   L1_11  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_24     T24    SB0  L1_12  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_25     T25    S0   L1_12  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_26     T26    SB0  L1_13  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_27     T27    S0   L1_13  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_28     T28    SB0  L1_14  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_29     T29    S0   L1_14  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_30     T30    SB0  L1_15  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_31     T31    S0   L1_15  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_32     T32    SB0  L1_16  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_33     T33    S0   L1_16  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_34     T34    SB0  L1_17  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_35     T35    S0   L1_17  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_36     T36    SB0  L1_18  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_37     T37    S0   L1_18  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_38     T38    SB0  L1_19  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_39     T39    S0   L1_19  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_40     T40    SB0  L1_20  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_41     T41    S0   L1_20  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_42     T42    SB0  L1_21  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_43     T43    S0   L1_21  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_44     T44    SB0  L1_22  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_45     T45    S0   L1_22  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_46     T46    SB0  L1_23  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_47     T47    S0   L1_23  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_48     T48    SB0  L1_24  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_49     T49    S0   L1_24  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_50     T50    SB0  L1_25  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_51     T51    S0   L1_25  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_52     T52    SB0  L1_26  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_53     T53    S0   L1_26  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_54     T54    SB0  L1_27  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_55     T55    S0   L1_27  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_56     T56    SB0  L1_28  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_57     T57    S0   L1_28  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_58     T58    SB0  L1_29  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_59     T59    S0   L1_29  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_60     T60    SB0  L1_30  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_61     T61    S0   L1_30  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_62     T62    SB0  L1_31  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_63     T63    S0   L1_31  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_64     T64    SB0  L1_32  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_65     T65    S0   L1_32  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_66     T66    SB0  L1_33  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_67     T67    S0   L1_33  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_68     T68    SB0  L1_34  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_69     T69    S0   L1_34  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_70     T70    SB0  L1_35  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_71     T71    S0   L1_35  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_72     T72    SB0  L1_36  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_73     T73    S0   L1_36  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_74     T74    SB0  L1_37  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_75     T75    S0   L1_37  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_76     T76    SB0  L1_38  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_77     T77    S0   L1_38  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_78     T78    SB0  L1_39  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_79     T79    S0   L1_39  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_80     T80    SB0  L1_40  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_81     T81    S0   L1_40  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_82     T82    SB0  L1_41  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_83     T83    S0   L1_41  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_84     T84    SB0  L1_42  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_85     T85    S0   L1_42  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_86     T86    SB0  L1_43  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_87     T87    S0   L1_43  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_88     T88    SB0  L1_44  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_89     T89    S0   L1_44  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_90     T90    SB0  L1_45  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_91     T91    S0   L1_45  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_92     T92    SB0  L1_46  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_93     T93    S0   L1_46  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_94     T94    SB0  L1_47  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_95     T95    S0   L1_47  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_96     T96    SB0  L1_48  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_97     T97    S0   L1_48  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_98     T98    SB0  L1_49  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_99     T99    S0   L1_49  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_100    T100   SB0  L1_50  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_101    T101   S0   L1_50  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_102    T102   SB0  L1_51  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_103    T103   S0   L1_51  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_104    T104   SB0  L1_52  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_105    T105   S0   L1_52  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_106    T106   SB0  L1_53  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_107    T107   S0   L1_53  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_108    T108   SB0  L1_54  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_109    T109   S0   L1_54  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_110    T110   SB0  L1_55  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_111    T111   S0   L1_55  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_112    T112   SB0  L1_56  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_113    T113   S0   L1_56  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_114    T114   SB0  L1_57  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_115    T115   S0   L1_57  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_116    T116   SB0  L1_58  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_117    T117   S0   L1_58  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_118    T118   SB0  L1_59  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_119    T119   S0   L1_59  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_120    T120   SB0  L1_60  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_121    T121   S0   L1_60  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_122    T122   SB0  L1_61  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_123    T123   S0   L1_61  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_124    T124   SB0  L1_62  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_125    T125   S0   L1_62  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_126    T126   SB0  L1_63  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs0_127    T127   S0   L1_63  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9

* Level 1, S1 and SB1
xs1_0      L1_0   SB1  L2_0   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_1      L1_1   S1   L2_0   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_2      L1_2   SB1  L2_1   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_3      L1_3   S1   L2_1   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_4      L1_4   SB1  L2_2   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_5      L1_5   S1   L2_2   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_6      L1_6   SB1  L2_3   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_7      L1_7   S1   L2_3   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_8      L1_8   SB1  L2_4   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_9      L1_9   S1   L2_4   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_10     L1_10  SB1  L2_5   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_11     L1_11  S1   L2_5   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_12     L1_12  SB1  L2_6   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_13     L1_13  S1   L2_6   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_14     L1_14  SB1  L2_7   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_15     L1_15  S1   L2_7   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_16     L1_16  SB1  L2_8   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_17     L1_17  S1   L2_8   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_18     L1_18  SB1  L2_9   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_19     L1_19  S1   L2_9   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_20     L1_20  SB1  L2_10  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_21     L1_21  S1   L2_10  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_22     L1_22  SB1  L2_11  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_23     L1_23  S1   L2_11  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_24     L1_24  SB1  L2_12  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_25     L1_25  S1   L2_12  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_26     L1_26  SB1  L2_13  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_27     L1_27  S1   L2_13  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_28     L1_28  SB1  L2_14  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_29     L1_29  S1   L2_14  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_30     L1_30  SB1  L2_15  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_31     L1_31  S1   L2_15  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_32     L1_32  SB1  L2_16  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_33     L1_33  S1   L2_16  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_34     L1_34  SB1  L2_17  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_35     L1_35  S1   L2_17  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_36     L1_36  SB1  L2_18  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_37     L1_37  S1   L2_18  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_38     L1_38  SB1  L2_19  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_39     L1_39  S1   L2_19  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_40     L1_40  SB1  L2_20  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_41     L1_41  S1   L2_20  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_42     L1_42  SB1  L2_21  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_43     L1_43  S1   L2_21  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_44     L1_44  SB1  L2_22  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_45     L1_45  S1   L2_22  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_46     L1_46  SB1  L2_23  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_47     L1_47  S1   L2_23  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_48     L1_48  SB1  L2_24  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_49     L1_49  S1   L2_24  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_50     L1_50  SB1  L2_25  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_51     L1_51  S1   L2_25  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_52     L1_52  SB1  L2_26  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_53     L1_53  S1   L2_26  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_54     L1_54  SB1  L2_27  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_55     L1_55  S1   L2_27  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_56     L1_56  SB1  L2_28  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_57     L1_57  S1   L2_28  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_58     L1_58  SB1  L2_29  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_59     L1_59  S1   L2_29  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_60     L1_60  SB1  L2_30  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_61     L1_61  S1   L2_30  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_62     L1_62  SB1  L2_31  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs1_63     L1_63  S1   L2_31  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9

* Level 2, S2 and SB2
xs2_0      L2_0   SB2  L3_0   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_1      L2_1   S2   L3_0   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_2      L2_2   SB2  L3_1   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_3      L2_3   S2   L3_1   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_4      L2_4   SB2  L3_2   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_5      L2_5   S2   L3_2   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_6      L2_6   SB2  L3_3   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_7      L2_7   S2   L3_3   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_8      L2_8   SB2  L3_4   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_9      L2_9   S2   L3_4   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_10     L2_10  SB2  L3_5   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_11     L2_11  S2   L3_5   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_12     L2_12  SB2  L3_6   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_13     L2_13  S2   L3_6   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_14     L2_14  SB2  L3_7   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_15     L2_15  S2   L3_7   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_16     L2_16  SB2  L3_8   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_17     L2_17  S2   L3_8   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_18     L2_18  SB2  L3_9   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_19     L2_19  S2   L3_9   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_20     L2_20  SB2  L3_10  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_21     L2_21  S2   L3_10  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_22     L2_22  SB2  L3_11  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_23     L2_23  S2   L3_11  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_24     L2_24  SB2  L3_12  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_25     L2_25  S2   L3_12  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_26     L2_26  SB2  L3_13  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_27     L2_27  S2   L3_13  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_28     L2_28  SB2  L3_14  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_29     L2_29  S2   L3_14  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_30     L2_30  SB2  L3_15  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs2_31     L2_31  S2   L3_15  VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9

* Level 3, S3 and SB3
xs3_0      L3_0   SB3  L4_0   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs3_1      L3_1   S3   L4_0   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs3_2      L3_2   SB3  L4_1   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs3_3      L3_3   S3   L4_1   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs3_4      L3_4   SB3  L4_2   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs3_5      L3_5   S3   L4_2   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs3_6      L3_6   SB3  L4_3   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs3_7      L3_7   S3   L4_3   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs3_8      L3_8   SB3  L4_4   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs3_9      L3_9   S3   L4_4   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs3_10     L3_10  SB3  L4_5   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs3_11     L3_11  S3   L4_5   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs3_12     L3_12  SB3  L4_6   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs3_13     L3_13  S3   L4_6   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs3_14     L3_14  SB3  L4_7   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs3_15     L3_15  S3   L4_7   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9

* Level 4, S4 and SB4
xs4_0      L4_0   SB4  L5_0   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs4_1      L4_1   S4   L5_0   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs4_2      L4_2   SB4  L5_1   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs4_3      L4_3   S4   L5_1   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs4_4      L4_4   SB4  L5_2   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs4_5      L4_5   S4   L5_2   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs4_6      L4_6   SB4  L5_3   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs4_7      L4_7   S4   L5_3   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9

* Level 5, S5 and SB5
xs5_0      L5_0   SB5  L6_0   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs5_1      L5_1   S5   L6_0   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs5_2      L5_2   SB5  L6_1   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs5_3      L5_3   S5   L6_1   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9

* Level 6, S6 and SB6
xs6_0      L6_0   SB6  VREF   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9
xs6_1      L6_1   S6   VREF   VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 ad=2 as=2 pd=9 ps=9

.ends tree
