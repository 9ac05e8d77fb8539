* rlat: retention data latch (sg13g2_dlhq_1's function, state kept through a collapsed VDDV).
* Core on VDDV (NWell on VDDV): two clocked inverters into N (D while GATE = 1, the retained Q while GATE = 0),
* GATE -> GB inverter, N -> M output inverter: M = GATE ? D : Q.
* Stage: the output-holding stage of ohc on true VDD (NWell on VDD): Q follows M while SLEEP_B = 1.
.SUBCKT rlat D GATE SLEEP_B Q VDD VDDV VSS
*.PININFO D:I GATE:I SLEEP_B:I Q:O VDD:B VDDV:B VSS:B
* TD: clocked inverter D -> N, enabled while GATE = 1
MPD1 X1 GB VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MPD2 N D X1 VDDV sg13_lv_pmos w=0.6u l=0.13u
MND1 Y1 GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MND2 N D Y1 VSS sg13_lv_nmos w=0.42u l=0.13u
* TQ: clocked inverter Q -> N, enabled while GATE = 0 (Q is the retained output, from the stage)
MPQ1 X2 GATE VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MPQ2 N Q X2 VDDV sg13_lv_pmos w=0.6u l=0.13u
MNQ1 Y2 GB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNQ2 N Q Y2 VSS sg13_lv_nmos w=0.42u l=0.13u
* IG: GATE -> GB
MPG GB GATE VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MNG GB GATE VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* IN: N -> M
MPN M N VDDV VDDV sg13_lv_pmos w=0.6u l=0.13u
MNN M N VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* holding stage on true VDD
MH1 H SLEEP_B M VSS sg13_lv_nmos w=0.42u l=0.13u
MH2 H Q M VDD sg13_lv_pmos w=0.3u l=0.13u
MH3 H HB VDD VDD sg13_lv_pmos w=0.3u l=1u
MHP1 HB H VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MHN1 HB H VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MHP2 Q HB VDD VDD sg13_lv_pmos w=0.58u l=0.13u
MHN2 Q HB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
