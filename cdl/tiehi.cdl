* tiehi: two-transistor tie-high. n1 held at VSS by the diode-connected MN; MP drives HI.
.SUBCKT tiehi HI VDDV VSS
*.PININFO HI:O VDDV:B VSS:B
MN n1 n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP HI n1 VDDV VDDV sg13_lv_pmos w=1.0u l=0.13u
.ENDS
