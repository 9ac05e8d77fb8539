* c2r_x2: named drive of c2r (all devices wider, same topology): Muller C-element with active-low reset (RESET_B = 0 forces Z = 0).
* n = NOT(RESET_B.(A.B + Z.(A+B))); Z = NOT n.
.SUBCKT c2r_x2 A B RESET_B Z VDDV VSS
*.PININFO A:I B:I RESET_B:I Z:O VDDV:B VSS:B
* pull-up: A.B series, (A || B) series Z, and the reset device
MP1 X A VDDV VDDV sg13_lv_pmos w=0.62u l=0.13u
MP2 N B X VDDV sg13_lv_pmos w=0.62u l=0.13u
MP3 Y A VDDV VDDV sg13_lv_pmos w=0.62u l=0.13u
MP4 Y B VDDV VDDV sg13_lv_pmos w=0.62u l=0.13u
MP5 N Z Y VDDV sg13_lv_pmos w=0.62u l=0.13u
MPR N RESET_B VDDV VDDV sg13_lv_pmos w=0.62u l=0.13u
* pull-down: the dual, with the reset device at its foot
MN1 N B U VSS sg13_lv_nmos w=0.6u l=0.13u
MN2 U A S VSS sg13_lv_nmos w=0.6u l=0.13u
MN3 N Z W VSS sg13_lv_nmos w=0.6u l=0.13u
MN4 W A S VSS sg13_lv_nmos w=0.6u l=0.13u
MN5 W B S VSS sg13_lv_nmos w=0.6u l=0.13u
MNR S RESET_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* output inverter
MPI Z N VDDV VDDV sg13_lv_pmos w=0.62u l=0.13u
MNI Z N VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ENDS
