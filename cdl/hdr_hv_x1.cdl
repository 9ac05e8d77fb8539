* hdr_hv_x1: header switch slice, 2 fingers of 2.35u (sg13_hv_pmos, L=0.4u).
* Source and body on true VDD (Metal3 strap, NWell tied to VDD), drain on VDDV, gate SLEEP (high = off).
* VSS is the rail and substrate tap the slice carries for its row.
.SUBCKT hdr_hv_x1 SLEEP VDD VDDV VSS
*.PININFO SLEEP:I VDD:B VDDV:B VSS:B
MSW VDDV SLEEP VDD VDD sg13_hv_pmos w=4.7u l=0.4u
.ENDS
