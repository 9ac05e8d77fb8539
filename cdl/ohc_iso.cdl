* ohc_iso: the ohc output-holding stage with its own isolation on both sides (freely placeable, LEF CLASS CORE);
* always-on (PMOS bodies on true VDD; VDDV passes through on the rail only). Devices as ohc:
* H is the holding node: M1/M2 pass A to H while awake; M3 (long L, minimum W) keeps a high H in sleep;
* I1 inverts H for M3's gate; I2 drives the output Z, which also gates M2.
.SUBCKT ohc_iso A SLEEP_B Z VDD VDDV VSS
*.PININFO A:I SLEEP_B:I Z:O VDD:B VDDV:B VSS:B
M1 H SLEEP_B A VSS sg13_lv_nmos w=0.42u l=0.13u
M2 H Z A VDD sg13_lv_pmos w=0.3u l=0.13u
M3 H HB VDD VDD sg13_lv_pmos w=0.3u l=1u
MP1 HB H VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MN1 HB H VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 Z HB VDD VDD sg13_lv_pmos w=0.58u l=0.13u
MN2 Z HB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
