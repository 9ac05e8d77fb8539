* seq: sleep-sequencer stage, always-on (PMOS bodies on true VDD). SLEEP = NOT REQ drives the group's header
* gates; SB = NAND(REQ, VDDV) senses the group's own VDDV rail (MN2 long: switching point up); ACK = NOT SB.
.SUBCKT seq REQ SLEEP ACK VDD VDDV VSS
*.PININFO REQ:I SLEEP:O ACK:O VDD:B VDDV:B VSS:B
MP1 SLEEP REQ VDD VDD sg13_lv_pmos w=0.58u l=0.13u
MN1 SLEEP REQ VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP2 SB REQ VDD VDD sg13_lv_pmos w=0.58u l=0.13u
MP3 SB VDDV VDD VDD sg13_lv_pmos w=0.58u l=0.13u
MN3 X REQ VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 SB VDDV X VSS sg13_lv_nmos w=0.42u l=1.13u
MP4 ACK SB VDD VDD sg13_lv_pmos w=0.58u l=0.13u
MN4 ACK SB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
