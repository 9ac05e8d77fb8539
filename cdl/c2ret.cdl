* c2ret: retention C-element. Core: c2 complex gate and inverter on VDDV (NWell on VDDV), state input ZF = the
* retained Z. Stage: the output-holding stage of ohc on true VDD (NWell on VDD): Z follows M while SLEEP_B = 1.
.SUBCKT c2ret A B SLEEP_B Z VDD VDDV VSS
*.PININFO A:I B:I SLEEP_B:I Z:O VDD:B VDDV:B VSS:B
* core pull-up: A.B series, and (A || B) series Z
MP1 X A VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MP2 N B X VDDV sg13_lv_pmos w=0.6u l=0.13u
MP3 Y A VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MP4 Y B VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MP5 N Z Y VDDV sg13_lv_pmos w=0.6u l=0.13u
* core pull-down: the dual
MN1 N B U VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 U A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 N Z W VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 W A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 W B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* core inverter: M = C(A, B, Z)
MPI M N VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MNI M N VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* holding stage on true VDD
MH1 H SLEEP_B M VSS sg13_lv_nmos w=0.42u l=0.13u
MH2 H Z M VDD sg13_lv_pmos w=0.3u l=0.13u
MH3 H HB VDD VDD sg13_lv_pmos w=0.3u l=1u
MHP1 HB H VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MHN1 HB H VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MHP2 Z HB VDD VDD sg13_lv_pmos w=0.58u l=0.13u
MHN2 Z HB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
