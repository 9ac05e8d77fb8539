* c2_x2: named drive of c2 (all devices wider, same topology): Muller C-element, conventional static complex gate + output inverter.
* n = NOT(A.B + Z.(A+B)); Z = NOT n.
.SUBCKT c2_x2 A B Z VDDV VSS
*.PININFO A:I B:I Z:O VDDV:B VSS:B
* pull-up: A.B series, and (A || B) series Z
MP1 X A VDDV VDDV sg13_lv_pmos w=0.86u l=0.13u
MP2 N B X VDDV sg13_lv_pmos w=0.86u l=0.13u
MP3 Y A VDDV VDDV sg13_lv_pmos w=0.86u l=0.13u
MP4 Y B VDDV VDDV sg13_lv_pmos w=0.86u l=0.13u
MP5 N Z Y VDDV sg13_lv_pmos w=0.86u l=0.13u
* pull-down: the dual
MN1 N B U VSS sg13_lv_nmos w=0.6u l=0.13u
MN2 U A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
MN3 N Z W VSS sg13_lv_nmos w=0.6u l=0.13u
MN4 W A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
MN5 W B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* output inverter
MPI Z N VDDV VDDV sg13_lv_pmos w=0.86u l=0.13u
MNI Z N VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ENDS
