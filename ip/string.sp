* ---------------------------------------------------------------------------
* string.sp  trim string, 128 taps from VBG to VSS
* ---------------------------------------------------------------------------
* Written by resistors.py, which holds the counts and the row order.
.subckt string VBG T0 T1 T2 T3 T4 T5 T6 T7
+ T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23
+ T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39
+ T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55
+ T56 T57 T58 T59 T60 T61 T62 T63 T64 T65 T66 T67 T68 T69 T70 T71
+ T72 T73 T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84 T85 T86 T87
+ T88 T89 T90 T91 T92 T93 T94 T95 T96 T97 T98 T99 T100 T101 T102 T103
+ T104 T105 T106 T107 T108 T109 T110 T111 T112 T113 T114 T115 T116 T117 T118 T119
+ T120 T121 T122 T123 T124 T125 T126 T127 VSS

* Fine unit res_high_po_5p73 l=8.31 (543 Ohm at 27 C, a step of 1.087 mV at VBG = 1.300 V)
* Below T0 52 units of l=46, above T127 1 unit and one segment of l=20.
* T64 is 0.9231 of VBG and T127 0.9758, about 2 uA in all.
* A fine unit is 11 % head, which has no temperature coefficient, so the
* taps drift against the long units by about 0.3 mV over temperature.
* Row order left to right, from the VSS end
xdummy_1     VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_1    nb_1   VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_2    nb_2   nb_1   VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_3    nb_3   nb_2   VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_4    nb_4   nb_3   VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_5    nb_5   nb_4   VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_6    nb_6   nb_5   VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_7    nb_7   nb_6   VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_8    nb_8   nb_7   VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_9    nb_9   nb_8   VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_10   nb_10  nb_9   VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_11   nb_11  nb_10  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_12   nb_12  nb_11  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_13   nb_13  nb_12  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_14   nb_14  nb_13  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_15   nb_15  nb_14  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_16   nb_16  nb_15  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_17   nb_17  nb_16  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_18   nb_18  nb_17  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_19   nb_19  nb_18  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_20   nb_20  nb_19  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_21   nb_21  nb_20  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_22   nb_22  nb_21  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_23   nb_23  nb_22  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_24   nb_24  nb_23  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_25   nb_25  nb_24  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_26   nb_26  nb_25  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_27   nb_27  nb_26  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_28   nb_28  nb_27  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_29   nb_29  nb_28  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_30   nb_30  nb_29  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_31   nb_31  nb_30  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_32   nb_32  nb_31  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_33   nb_33  nb_32  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_34   nb_34  nb_33  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_35   nb_35  nb_34  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_36   nb_36  nb_35  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_37   nb_37  nb_36  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_38   nb_38  nb_37  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_39   nb_39  nb_38  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_40   nb_40  nb_39  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_41   nb_41  nb_40  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_42   nb_42  nb_41  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_43   nb_43  nb_42  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_44   nb_44  nb_43  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_45   nb_45  nb_44  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_46   nb_46  nb_45  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_47   nb_47  nb_46  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_48   nb_48  nb_47  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_49   nb_49  nb_48  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_50   nb_50  nb_49  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_51   nb_51  nb_50  VSS sky130_fd_pr__res_high_po_1p41 l=46
xbottom_52   T0     nb_51  VSS sky130_fd_pr__res_high_po_1p41 l=46
xdummy_2     VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46
xdummy_3     VSS    VSS    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_1      T1     T0     VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_2      T2     T1     VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_3      T3     T2     VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_4      T4     T3     VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_5      T5     T4     VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_6      T6     T5     VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_7      T7     T6     VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_8      T8     T7     VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_9      T9     T8     VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_10     T10    T9     VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_11     T11    T10    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_12     T12    T11    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_13     T13    T12    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_14     T14    T13    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_15     T15    T14    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_16     T16    T15    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_17     T17    T16    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_18     T18    T17    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_19     T19    T18    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_20     T20    T19    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_21     T21    T20    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_22     T22    T21    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_23     T23    T22    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_24     T24    T23    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_25     T25    T24    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_26     T26    T25    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_27     T27    T26    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_28     T28    T27    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_29     T29    T28    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_30     T30    T29    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_31     T31    T30    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_32     T32    T31    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_33     T33    T32    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_34     T34    T33    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_35     T35    T34    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_36     T36    T35    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_37     T37    T36    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_38     T38    T37    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_39     T39    T38    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_40     T40    T39    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_41     T41    T40    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_42     T42    T41    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_43     T43    T42    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_44     T44    T43    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_45     T45    T44    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_46     T46    T45    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_47     T47    T46    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_48     T48    T47    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_49     T49    T48    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_50     T50    T49    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_51     T51    T50    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_52     T52    T51    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_53     T53    T52    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_54     T54    T53    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_55     T55    T54    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_56     T56    T55    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_57     T57    T56    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_58     T58    T57    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_59     T59    T58    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_60     T60    T59    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_61     T61    T60    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_62     T62    T61    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_63     T63    T62    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_64     T64    T63    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_65     T65    T64    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_66     T66    T65    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_67     T67    T66    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_68     T68    T67    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_69     T69    T68    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_70     T70    T69    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_71     T71    T70    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_72     T72    T71    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_73     T73    T72    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_74     T74    T73    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_75     T75    T74    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_76     T76    T75    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_77     T77    T76    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_78     T78    T77    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_79     T79    T78    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_80     T80    T79    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_81     T81    T80    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_82     T82    T81    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_83     T83    T82    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_84     T84    T83    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_85     T85    T84    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_86     T86    T85    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_87     T87    T86    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_88     T88    T87    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_89     T89    T88    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_90     T90    T89    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_91     T91    T90    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_92     T92    T91    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_93     T93    T92    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_94     T94    T93    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_95     T95    T94    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_96     T96    T95    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_97     T97    T96    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_98     T98    T97    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_99     T99    T98    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_100    T100   T99    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_101    T101   T100   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_102    T102   T101   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_103    T103   T102   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_104    T104   T103   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_105    T105   T104   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_106    T106   T105   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_107    T107   T106   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_108    T108   T107   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_109    T109   T108   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_110    T110   T109   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_111    T111   T110   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_112    T112   T111   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_113    T113   T112   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_114    T114   T113   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_115    T115   T114   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_116    T116   T115   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_117    T117   T116   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_118    T118   T117   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_119    T119   T118   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_120    T120   T119   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_121    T121   T120   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_122    T122   T121   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_123    T123   T122   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_124    T124   T123   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_125    T125   T124   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_126    T126   T125   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xfine_127    T127   T126   VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xdummy_4     VSS    VSS    VSS sky130_fd_pr__res_high_po_5p73 l=8.31
xdummy_5     VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=46
xtop_1       nt_1   T127   VSS sky130_fd_pr__res_high_po_1p41 l=46
xtopsegment  VBG    nt_1   VSS sky130_fd_pr__res_high_po_1p41 l=20
xdummy_6     VSS    VSS    VSS sky130_fd_pr__res_high_po_1p41 l=20

.ends string
