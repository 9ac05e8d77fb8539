* tap: no devices; rails, substrate tie to VSS, NWell tie to VDDV.
.SUBCKT tap VDDV VSS
*.PININFO VDDV:B VSS:B
.ENDS
