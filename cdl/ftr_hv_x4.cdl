* ftr_hv_x4: footer switch slice, 8 fingers of 0.36u (sg13_hv_nmos, L=0.45u).
* Source and body on true VSS (Metal3 strap, P+ body tap beside the device), drain on VSSV (bottom rail),
* gate SLEEP_B (low = off). VDD is the top rail and the logic NWell's tap; no device touches it.
.SUBCKT ftr_hv_x4 SLEEP_B VDD VSS VSSV
*.PININFO SLEEP_B:I VDD:B VSS:B VSSV:B
MSW VSSV SLEEP_B VSS VSS sg13_hv_nmos w=2.88u l=0.45u
.ENDS
