* acel_x2: named drive of acel (all devices wider, same topology): asymmetric C-element. P (+) alone sets; clearing needs P = M = 0. n = NOT(P + M.Z); Z = NOT n.
.SUBCKT acel_x2 P M Z VDDV VSS
*.PININFO P:I M:I Z:O VDDV:B VSS:B
* pull-up: P series (M || Z)
MPP X P VDDV VDDV sg13_lv_pmos w=0.86u l=0.13u
MPM N M X VDDV sg13_lv_pmos w=0.86u l=0.13u
MPZ N Z X VDDV sg13_lv_pmos w=0.86u l=0.13u
* pull-down: P || (M series Z)
MNP N P VSS VSS sg13_lv_nmos w=0.6u l=0.13u
MNM N M Y VSS sg13_lv_nmos w=0.6u l=0.13u
MNZ Y Z VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* output inverter
MPI Z N VDDV VDDV sg13_lv_pmos w=0.86u l=0.13u
MNI Z N VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ENDS
