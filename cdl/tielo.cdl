* tielo: two-transistor tie-low. n1 held at VDDV by the diode-connected MP; MN drives LO.
.SUBCKT tielo LO VDDV VSS
*.PININFO LO:O VDDV:B VSS:B
MP n1 n1 VDDV VDDV sg13_lv_pmos w=0.3u l=0.13u
MN LO n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
