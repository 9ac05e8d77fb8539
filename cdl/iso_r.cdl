* iso_r: switch-block isolator (r end). No devices: rails and substrate tap; no NWell.
.SUBCKT iso_r VDDV VSS
*.PININFO VDDV:B VSS:B
.ENDS
