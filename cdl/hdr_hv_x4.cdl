* hdr_hv_x4: header switch slice, 8 fingers of 2.35u (sg13_hv_pmos, L=0.4u).
* Source and body on true VDD (Metal3 strap, NWell tied to VDD), drain on VDDV, gate SLEEP (high = off).
* VSS is the rail and substrate tap the slice carries for its row.
.SUBCKT hdr_hv_x4 SLEEP VDD VDDV VSS
*.PININFO SLEEP:I VDD:B VDDV:B VSS:B
MSW VDDV SLEEP VDD VDD sg13_hv_pmos w=18.8u l=0.4u
.ENDS
