* c2rret: retention C-element with active-low reset and a fast core output.
* Core: c2r complex gate and inverter on VDDV (NWell on VDDV), output ZC = M; its state input is H, the
* holding stage's input node (M through the pass devices while SLEEP_B = 1, kept while SLEEP_B = 0).
* Stage: the output-holding stage of ohc on true VDD (NWell on VDD): Z follows M while SLEEP_B = 1.
.SUBCKT c2rret A B RESET_B SLEEP_B Z ZC VDD VDDV VSS
*.PININFO A:I B:I RESET_B:I SLEEP_B:I Z:O ZC:O VDD:B VDDV:B VSS:B
* core pull-up: A.B series, (A || B) series H, and the reset device
MP1 X A VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MP2 N B X VDDV sg13_lv_pmos w=0.6u l=0.13u
MP3 Y A VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MP4 Y B VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MP5 N H Y VDDV sg13_lv_pmos w=0.6u l=0.13u
MPR N RESET_B VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
* core pull-down: the dual, with the reset device at its foot
MN1 N B U VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 U A S VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 N H W VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 W A S VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 W B S VSS sg13_lv_nmos w=0.42u l=0.13u
MNR S RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* core inverter: ZC = C(A, B, H) with reset
MPI ZC N VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MNI ZC N VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* holding stage on true VDD
MH1 H SLEEP_B ZC VSS sg13_lv_nmos w=0.42u l=0.13u
MH2 H Z ZC VDD sg13_lv_pmos w=0.3u l=0.13u
MH3 H HB VDD VDD sg13_lv_pmos w=0.3u l=1u
MHP1 HB H VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MHN1 HB H VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MHP2 Z HB VDD VDD sg13_lv_pmos w=0.58u l=0.13u
MHN2 Z HB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
