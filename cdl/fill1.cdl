* fill1: no devices; rails, substrate tie to VSS, NWell tie to VDDV.
.SUBCKT fill1 VDDV VSS
*.PININFO VDDV:B VSS:B
.ENDS
