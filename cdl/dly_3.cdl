* dly_3: asymmetric delay, 2 stages, stacks of 4 (rising input slow, falling fast).
* Stage 1: output falls through a 4-stack of sg13_lv_nmos, rises through one sg13_lv_pmos.
* Stage 2: output rises through a 4-stack of sg13_lv_pmos, falls through one sg13_lv_nmos.
.SUBCKT dly_3 A Z VDDV VSS
*.PININFO A:I Z:O VDDV:B VSS:B
MN14 X3 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN13 X2 A X3 VSS sg13_lv_nmos w=0.42u l=0.13u
MN12 X1 A X2 VSS sg13_lv_nmos w=0.42u l=0.13u
MN11 N1 A X1 VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 N1 A VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MP24 Y3 N1 VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MP23 Y2 N1 Y3 VDDV sg13_lv_pmos w=0.6u l=0.13u
MP22 Y1 N1 Y2 VDDV sg13_lv_pmos w=0.6u l=0.13u
MP21 Z N1 Y1 VDDV sg13_lv_pmos w=0.6u l=0.13u
MN2 Z N1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
