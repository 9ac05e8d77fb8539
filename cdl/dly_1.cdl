* dly_1: the family's shortest member, 2 stages, no stacks (two inverters: rise and fall alike).
.SUBCKT dly_1 A Z VDDV VSS
*.PININFO A:I Z:O VDDV:B VSS:B
MN1 N1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 N1 A VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MN2 Z N1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 Z N1 VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
.ENDS
