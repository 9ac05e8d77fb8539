* iso_l: switch-block isolator (l end). No devices: rails and substrate tap; no NWell.
.SUBCKT iso_l VDDV VSS
*.PININFO VDDV:B VSS:B
.ENDS
