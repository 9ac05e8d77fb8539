* c3: three-input Muller C-element, conventional static complex gate + output inverter.
* n = NOT(A.B.C + Z.(A+B+C)); Z = NOT n.
.SUBCKT c3 A B C Z VDDV VSS
*.PININFO A:I B:I C:I Z:O VDDV:B VSS:B
* pull-up: A.B.C series, and (A || B || C) series Z
MP1 X1 A VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u
MP2 X2 B X1 VDDV sg13_lv_pmos w=0.5u l=0.13u
MP3 N C X2 VDDV sg13_lv_pmos w=0.5u l=0.13u
MP4 Y A VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u
MP5 Y B VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u
MP6 Y C VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u
MP7 N Z Y VDDV sg13_lv_pmos w=0.5u l=0.13u
* pull-down: the dual
MN1 N C U2 VSS sg13_lv_nmos w=0.4u l=0.13u
MN2 U2 B U1 VSS sg13_lv_nmos w=0.4u l=0.13u
MN3 U1 A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
MN4 W A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
MN5 W B VSS VSS sg13_lv_nmos w=0.4u l=0.13u
MN6 W C VSS VSS sg13_lv_nmos w=0.4u l=0.13u
MN7 N Z W VSS sg13_lv_nmos w=0.4u l=0.13u
* output inverter
MPI Z N VDDV VDDV sg13_lv_pmos w=0.5u l=0.13u
MNI Z N VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ENDS
