* mutex2: cross-coupled NAND2 latch with a metastability filter on each grant.
.SUBCKT mutex2 R1 R2 G1 G2 VDDV VSS
*.PININFO R1:I R2:I G1:O G2:O VDDV:B VSS:B
* n1 = NAND(R1, n2)
MPA1 N1 R1 VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MPA2 N1 N2 VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MNA1 N1 R1 XA VSS sg13_lv_nmos w=0.42u l=0.13u
MNA2 XA N2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* n2 = NAND(R2, n1)
MPB1 N2 R2 VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MPB2 N2 N1 VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MNB1 N2 R2 XB VSS sg13_lv_nmos w=0.42u l=0.13u
MNB2 XB N1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* filters: a grant rises only when its node is a threshold below the other
MPF1 G1 N1 N2 VDDV sg13_lv_pmos w=0.6u l=0.13u
MNF1 G1 N1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPF2 G2 N2 N1 VDDV sg13_lv_pmos w=0.6u l=0.13u
MNF2 G2 N2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
