* hdr_lv_x2: header switch slice, 4 fingers of 0.58u (sg13_lv_pmos, L=0.2u).
* Source and body on true VDD (Metal3 strap, NWell tied to VDD), drain on VDDV, gate SLEEP (high = off).
* VSS is the rail and substrate tap the slice carries for its row.
.SUBCKT hdr_lv_x2 SLEEP VDD VDDV VSS
*.PININFO SLEEP:I VDD:B VDDV:B VSS:B
MSW VDDV SLEEP VDD VDD sg13_lv_pmos w=2.32u l=0.2u
.ENDS
