* lctl_x2: named drive of lctl (every device wider, same circuit): simple four-phase latch controller. Rout = RESET_B . C(Rin, AB), AB = NOT Aout; LE = NOT Rout;
* Ain = NOT LE. The C-element with reset is c2r's circuit.
.SUBCKT lctl_x2 Rin Aout RESET_B Rout Ain LE VDDV VSS
*.PININFO Rin:I Aout:I RESET_B:I Rout:O Ain:O LE:O VDDV:B VSS:B
* AB = NOT Aout
MPA AB Aout VDDV VDDV sg13_lv_pmos w=0.62u l=0.13u
MNA AB Aout VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* n = NOT(RESET_B . (Rin.AB + Rout.(Rin + AB)))
MP1 X Rin VDDV VDDV sg13_lv_pmos w=0.62u l=0.13u
MP2 N AB X VDDV sg13_lv_pmos w=0.62u l=0.13u
MP3 Y Rin VDDV VDDV sg13_lv_pmos w=0.62u l=0.13u
MP4 Y AB VDDV VDDV sg13_lv_pmos w=0.62u l=0.13u
MP5 N Rout Y VDDV sg13_lv_pmos w=0.62u l=0.13u
MPR N RESET_B VDDV VDDV sg13_lv_pmos w=0.62u l=0.13u
MN1 N AB U VSS sg13_lv_nmos w=0.6u l=0.13u
MN2 U Rin S VSS sg13_lv_nmos w=0.6u l=0.13u
MN3 N Rout W VSS sg13_lv_nmos w=0.6u l=0.13u
MN4 W Rin S VSS sg13_lv_nmos w=0.6u l=0.13u
MN5 W AB S VSS sg13_lv_nmos w=0.6u l=0.13u
MNR S RESET_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
MPI Rout N VDDV VDDV sg13_lv_pmos w=0.62u l=0.13u
MNI Rout N VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* LE = NOT Rout, Ain = NOT LE
MPL LE Rout VDDV VDDV sg13_lv_pmos w=0.62u l=0.13u
MNL LE Rout VSS VSS sg13_lv_nmos w=0.6u l=0.13u
MPN Ain LE VDDV VDDV sg13_lv_pmos w=0.62u l=0.13u
MNN Ain LE VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ENDS
