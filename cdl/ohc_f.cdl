* ohc_f: footer output-holding cell, always-on (VDD / true VSS; VSSV passes through on the rail only).
* H is the holding node: M1/M2 pass A to H while awake; M3 (long L, minimum W) keeps a low H in sleep;
* I1 inverts H for M3's gate; I2 drives the output Z, which also gates M2.
.SUBCKT ohc_f A SLEEP Z VDD VSS VSSV
*.PININFO A:I SLEEP:I Z:O VDD:B VSS:B VSSV:B
M1 H SLEEP A VDD sg13_lv_pmos w=0.58u l=0.13u
M2 H Z A VSS sg13_lv_nmos w=0.3u l=0.13u
M3 H HB VSS VSS sg13_lv_nmos w=0.3u l=1u
MP1 HB H VDD VDD sg13_lv_pmos w=0.58u l=0.13u
MN1 HB H VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 Z HB VDD VDD sg13_lv_pmos w=0.58u l=0.13u
MN2 Z HB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
