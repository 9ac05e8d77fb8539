// adept-slice blackbox models for synthesis and netlist tools (Yosys read_verilog, hierarchy -check),
// written by `adept-slice views`; simulation models with functions and delays: adept_slice.v

// mutex2: mutex: G1 = R1 & !G2, G2 = R2 & !G1, first come first served
(* blackbox *)
module mutex2 (R1, R2, G1, G2);
  input R1;
  input R2;
  output G1;
  output G2;
endmodule

// c2: C-element: Z+ = A·B + Z·(A + B)
(* blackbox *)
module c2 (A, B, Z);
  input A;
  input B;
  output Z;
endmodule

// c2_x2: C-element: Z+ = A·B + Z·(A + B)
(* blackbox *)
module c2_x2 (A, B, Z);
  input A;
  input B;
  output Z;
endmodule

// c3: C-element: Z+ = A·B·C + Z·(A + B + C)
(* blackbox *)
module c3 (A, B, C, Z);
  input A;
  input B;
  input C;
  output Z;
endmodule

// c2r: C-element with active-low reset: Z+ = RESET_B·(A·B + Z·(A + B))
(* blackbox *)
module c2r (A, B, RESET_B, Z);
  input A;
  input B;
  input RESET_B;
  output Z;
endmodule

// c2r_x2: C-element with active-low reset: Z+ = RESET_B·(A·B + Z·(A + B))
(* blackbox *)
module c2r_x2 (A, B, RESET_B, Z);
  input A;
  input B;
  input RESET_B;
  output Z;
endmodule

// acel: asymmetric C-element: Z+ = P + M·Z
(* blackbox *)
module acel (P, M, Z);
  input P;
  input M;
  output Z;
endmodule

// acel_x2: asymmetric C-element: Z+ = P + M·Z
(* blackbox *)
module acel_x2 (P, M, Z);
  input P;
  input M;
  output Z;
endmodule

// dly_1: asymmetric delay, 2 stages, stack of 1: Z = A (rise slow, fall fast)
(* blackbox *)
module dly_1 (A, Z);
  input A;
  output Z;
endmodule

// dly_2: asymmetric delay, 2 stages, stack of 2: Z = A (rise slow, fall fast)
(* blackbox *)
module dly_2 (A, Z);
  input A;
  output Z;
endmodule

// dly_3: asymmetric delay, 2 stages, stack of 4: Z = A (rise slow, fall fast)
(* blackbox *)
module dly_3 (A, Z);
  input A;
  output Z;
endmodule

// dly_4: asymmetric delay, 2 stages, stack of 6: Z = A (rise slow, fall fast)
(* blackbox *)
module dly_4 (A, Z);
  input A;
  output Z;
endmodule

// fill1: filler
(* blackbox *)
module fill1 ();
endmodule

// fill2: filler
(* blackbox *)
module fill2 ();
endmodule

// fill4: filler
(* blackbox *)
module fill4 ();
endmodule

// ftr_lv_x1: footer switch: VSSV = SLEEP_B ? VSS : Z
(* blackbox *)
module ftr_lv_x1 (SLEEP_B);
  input SLEEP_B;
endmodule

// ftr_lv_x2: footer switch: VSSV = SLEEP_B ? VSS : Z
(* blackbox *)
module ftr_lv_x2 (SLEEP_B);
  input SLEEP_B;
endmodule

// ftr_lv_x4: footer switch: VSSV = SLEEP_B ? VSS : Z
(* blackbox *)
module ftr_lv_x4 (SLEEP_B);
  input SLEEP_B;
endmodule

// ftr_hv_x1: footer switch: VSSV = SLEEP_B ? VSS : Z
(* blackbox *)
module ftr_hv_x1 (SLEEP_B);
  input SLEEP_B;
endmodule

// ftr_hv_x2: footer switch: VSSV = SLEEP_B ? VSS : Z
(* blackbox *)
module ftr_hv_x2 (SLEEP_B);
  input SLEEP_B;
endmodule

// ftr_hv_x4: footer switch: VSSV = SLEEP_B ? VSS : Z
(* blackbox *)
module ftr_hv_x4 (SLEEP_B);
  input SLEEP_B;
endmodule

// ohc_f: footer output-holding cell (always-on, VDD / true VSS; VSSV passes): Z+ = A·(SLEEP' + Z)
(* blackbox *)
module ohc_f (A, SLEEP, Z);
  input A;
  input SLEEP;
  output Z;
endmodule

// hdr_lv_x1: header switch (lone row): VDDV = SLEEP ? Z : VDD
(* blackbox *)
module hdr_lv_x1 (SLEEP);
  input SLEEP;
endmodule

// hdr_lv_x2: header switch (lone row): VDDV = SLEEP ? Z : VDD
(* blackbox *)
module hdr_lv_x2 (SLEEP);
  input SLEEP;
endmodule

// hdr_lv_x4: header switch (lone row): VDDV = SLEEP ? Z : VDD
(* blackbox *)
module hdr_lv_x4 (SLEEP);
  input SLEEP;
endmodule

// hdr_hv_x1: header switch (row pair): VDDV = SLEEP ? Z : VDD
(* blackbox *)
module hdr_hv_x1 (SLEEP);
  input SLEEP;
endmodule

// hdr_hv_x2: header switch (row pair): VDDV = SLEEP ? Z : VDD
(* blackbox *)
module hdr_hv_x2 (SLEEP);
  input SLEEP;
endmodule

// hdr_hv_x4: header switch (row pair): VDDV = SLEEP ? Z : VDD
(* blackbox *)
module hdr_hv_x4 (SLEEP);
  input SLEEP;
endmodule

// iso_l: switch-block isolator (left end)
(* blackbox *)
module iso_l ();
endmodule

// iso_r: switch-block isolator (right end)
(* blackbox *)
module iso_r ();
endmodule

// ohc: output-holding cell (always-on): Z+ = A + SLEEP_B'·Z
(* blackbox *)
module ohc (A, SLEEP_B, Z);
  input A;
  input SLEEP_B;
  output Z;
endmodule

// lctl: four-phase latch controller (simple): Rout = Ain = RESET_B·C(Rin, !Aout), LE = !Rout
(* blackbox *)
module lctl (Rin, Aout, RESET_B, Rout, Ain, LE);
  input Rin;
  input Aout;
  input RESET_B;
  output Rout;
  output Ain;
  output LE;
endmodule

// lctl_x2: four-phase latch controller (simple): Rout = Ain = RESET_B·C(Rin, !Aout), LE = !Rout
(* blackbox *)
module lctl_x2 (Rin, Aout, RESET_B, Rout, Ain, LE);
  input Rin;
  input Aout;
  input RESET_B;
  output Rout;
  output Ain;
  output LE;
endmodule

// c2ret: retention C-element: Z+ = SLEEP_B·C(A, B, Z) + SLEEP_B'·(A·B + Z)
(* blackbox *)
module c2ret (A, B, SLEEP_B, Z);
  input A;
  input B;
  input SLEEP_B;
  output Z;
endmodule

// c2rret: retention C-element with active-low reset and core output: Z+ = SLEEP_B·RESET_B·C(A, B, Z) + SLEEP_B'·(A·B·RESET_B + Z); ZC = RESET_B·C(A, B, Z) (the core, on VDDV)
(* blackbox *)
module c2rret (A, B, RESET_B, SLEEP_B, Z, ZC);
  input A;
  input B;
  input RESET_B;
  input SLEEP_B;
  output Z;
  output ZC;
endmodule

// ohc_iso: output-holding cell (always-on) with its own isolation: Z+ = A + SLEEP_B'·Z
(* blackbox *)
module ohc_iso (A, SLEEP_B, Z);
  input A;
  input SLEEP_B;
  output Z;
endmodule

// rlat: retention latch: Q+ = SLEEP_B·(GATE·D + GATE'·Q) + SLEEP_B'·(GATE·D + Q)
(* blackbox *)
module rlat (D, GATE, SLEEP_B, Q);
  input D;
  input GATE;
  input SLEEP_B;
  output Q;
endmodule

// seq: sleep-sequencer stage (always-on, senses its own VDDV rail): SLEEP = !REQ, ACK = REQ & (VDDV up)
(* blackbox *)
module seq (REQ, SLEEP, ACK);
  input REQ;
  output SLEEP;
  output ACK;
endmodule

// tap: substrate and NWell tie
(* blackbox *)
module tap ();
endmodule

// tiehi: HI = 1
(* blackbox *)
module tiehi (HI);
  output HI;
endmodule

// tielo: LO = 0
(* blackbox *)
module tielo (LO);
  output LO;
endmodule
