// adept-slice Verilog models, written by `adept-slice views` (delays: typ Liberty at 0.0966 ns input slew, 0.0115 pF load = 4 kit inverters)
`timescale 1ns/1ps

// mutex2: mutex: G1 = R1 & !G2, G2 = R2 & !G1, first come first served
primitive mutex2_udp (g1, r1, r2);
  output g1;
  reg g1;
  input r1, r2;
  table
    0 ? : ? : 0;
    1 0 : ? : 1;
    1 1 : 1 : 1;
    1 1 : 0 : 0;
  endtable
endprimitive

module mutex2 (R1, R2, G1, G2);
  input R1;
  input R2;
  output G1;
  output G2;
  wire iq;
  mutex2_udp u0 (iq, R1, R2);
  assign G1 = iq;
  assign G2 = R2 & ~iq;
  specify
    (R1 +=> G1) = (0.2562, 0.1768);
    (R2 -=> G1) = (0.3502, 0.3502);
    (R1 -=> G2) = (0.3514, 0.3514);
    (R2 +=> G2) = (0.2560, 0.1762);
  endspecify
endmodule

// c2: C-element: Z+ = A·B + Z·(A + B)
primitive c2_udp (z, a, b);
  output z;
  reg z;
  input a, b;
  table
    1 1 : ? : 1;
    0 0 : ? : 0;
    0 1 : ? : -;
    1 0 : ? : -;
  endtable
endprimitive

module c2 (A, B, Z);
  input A;
  input B;
  output Z;
  c2_udp u0 (Z, A, B);
  specify
    (A +=> Z) = (0.2237, 0.2432);
    (B +=> Z) = (0.2266, 0.2429);
  endspecify
endmodule

// c2_x2: C-element: Z+ = A·B + Z·(A + B)
primitive c2_x2_udp (z, a, b);
  output z;
  reg z;
  input a, b;
  table
    1 1 : ? : 1;
    0 0 : ? : 0;
    0 1 : ? : -;
    1 0 : ? : -;
  endtable
endprimitive

module c2_x2 (A, B, Z);
  input A;
  input B;
  output Z;
  c2_x2_udp u0 (Z, A, B);
  specify
    (A +=> Z) = (0.1932, 0.2142);
    (B +=> Z) = (0.1968, 0.2148);
  endspecify
endmodule

// c3: C-element: Z+ = A·B·C + Z·(A + B + C)
primitive c3_udp (z, a, b, c);
  output z;
  reg z;
  input a, b, c;
  table
    1 1 1 : ? : 1;
    0 0 0 : ? : 0;
    0 0 1 : ? : -;
    0 1 0 : ? : -;
    0 1 1 : ? : -;
    1 0 0 : ? : -;
    1 0 1 : ? : -;
    1 1 0 : ? : -;
  endtable
endprimitive

module c3 (A, B, C, Z);
  input A;
  input B;
  input C;
  output Z;
  c3_udp u0 (Z, A, B, C);
  specify
    (A +=> Z) = (0.2856, 0.3447);
    (B +=> Z) = (0.2892, 0.3472);
    (C +=> Z) = (0.2850, 0.3357);
  endspecify
endmodule

// c2r: C-element with active-low reset: Z+ = RESET_B·(A·B + Z·(A + B))
primitive c2r_udp (z, a, b, reset_b);
  output z;
  reg z;
  input a, b, reset_b;
  table
    ? ? 0 : ? : 0;
    1 1 1 : ? : 1;
    0 0 1 : ? : 0;
    0 1 1 : ? : -;
    1 0 1 : ? : -;
  endtable
endprimitive

module c2r (A, B, RESET_B, Z);
  input A;
  input B;
  input RESET_B;
  output Z;
  c2r_udp u0 (Z, A, B, RESET_B);
  specify
    (A +=> Z) = (0.2801, 0.2577);
    (B +=> Z) = (0.2821, 0.2583);
    (RESET_B +=> Z) = (0.2976, 0.2008);
  endspecify
endmodule

// c2r_x2: C-element with active-low reset: Z+ = RESET_B·(A·B + Z·(A + B))
primitive c2r_x2_udp (z, a, b, reset_b);
  output z;
  reg z;
  input a, b, reset_b;
  table
    ? ? 0 : ? : 0;
    1 1 1 : ? : 1;
    0 0 1 : ? : 0;
    0 1 1 : ? : -;
    1 0 1 : ? : -;
  endtable
endprimitive

module c2r_x2 (A, B, RESET_B, Z);
  input A;
  input B;
  input RESET_B;
  output Z;
  c2r_x2_udp u0 (Z, A, B, RESET_B);
  specify
    (A +=> Z) = (0.2505, 0.2508);
    (B +=> Z) = (0.2503, 0.2534);
    (RESET_B +=> Z) = (0.2669, 0.1929);
  endspecify
endmodule

// acel: asymmetric C-element: Z+ = P + M·Z
primitive acel_udp (z, p, m);
  output z;
  reg z;
  input p, m;
  table
    1 ? : ? : 1;
    0 0 : ? : 0;
    0 1 : ? : -;
  endtable
endprimitive

module acel (P, M, Z);
  input P;
  input M;
  output Z;
  acel_udp u0 (Z, P, M);
  specify
    (P +=> Z) = (0.1897, 0.2310);
    (M +=> Z) = (0.2165, 0.2165);
  endspecify
endmodule

// acel_x2: asymmetric C-element: Z+ = P + M·Z
primitive acel_x2_udp (z, p, m);
  output z;
  reg z;
  input p, m;
  table
    1 ? : ? : 1;
    0 0 : ? : 0;
    0 1 : ? : -;
  endtable
endprimitive

module acel_x2 (P, M, Z);
  input P;
  input M;
  output Z;
  acel_x2_udp u0 (Z, P, M);
  specify
    (P +=> Z) = (0.1613, 0.2007);
    (M +=> Z) = (0.1887, 0.1887);
  endspecify
endmodule

// dly_1: asymmetric delay, 2 stages, stack of 1: Z = A (rise slow, fall fast)
module dly_1 (A, Z);
  input A;
  output Z;
  assign Z = A;
  specify
    (A +=> Z) = (0.1472, 0.1417);
  endspecify
endmodule

// dly_2: asymmetric delay, 2 stages, stack of 2: Z = A (rise slow, fall fast)
module dly_2 (A, Z);
  input A;
  output Z;
  assign Z = A;
  specify
    (A +=> Z) = (0.2745, 0.1505);
  endspecify
endmodule

// dly_3: asymmetric delay, 2 stages, stack of 4: Z = A (rise slow, fall fast)
module dly_3 (A, Z);
  input A;
  output Z;
  assign Z = A;
  specify
    (A +=> Z) = (0.5823, 0.1723);
  endspecify
endmodule

// dly_4: asymmetric delay, 2 stages, stack of 6: Z = A (rise slow, fall fast)
module dly_4 (A, Z);
  input A;
  output Z;
  assign Z = A;
  specify
    (A +=> Z) = (0.9679, 0.1914);
  endspecify
endmodule

// fill1: filler
module fill1 ();
endmodule

// fill2: filler
module fill2 ();
endmodule

// fill4: filler
module fill4 ();
endmodule

// ftr_lv_x1: footer switch: VSSV = SLEEP_B ? VSS : Z
module ftr_lv_x1 (SLEEP_B);
  input SLEEP_B;
  // header switch: power-only behaviour (VDDV = SLEEP ? off : VDD); SLEEP has no logic output
endmodule

// ftr_lv_x2: footer switch: VSSV = SLEEP_B ? VSS : Z
module ftr_lv_x2 (SLEEP_B);
  input SLEEP_B;
  // header switch: power-only behaviour (VDDV = SLEEP ? off : VDD); SLEEP has no logic output
endmodule

// ftr_lv_x4: footer switch: VSSV = SLEEP_B ? VSS : Z
module ftr_lv_x4 (SLEEP_B);
  input SLEEP_B;
  // header switch: power-only behaviour (VDDV = SLEEP ? off : VDD); SLEEP has no logic output
endmodule

// ftr_hv_x1: footer switch: VSSV = SLEEP_B ? VSS : Z
module ftr_hv_x1 (SLEEP_B);
  input SLEEP_B;
  // header switch: power-only behaviour (VDDV = SLEEP ? off : VDD); SLEEP has no logic output
endmodule

// ftr_hv_x2: footer switch: VSSV = SLEEP_B ? VSS : Z
module ftr_hv_x2 (SLEEP_B);
  input SLEEP_B;
  // header switch: power-only behaviour (VDDV = SLEEP ? off : VDD); SLEEP has no logic output
endmodule

// ftr_hv_x4: footer switch: VSSV = SLEEP_B ? VSS : Z
module ftr_hv_x4 (SLEEP_B);
  input SLEEP_B;
  // header switch: power-only behaviour (VDDV = SLEEP ? off : VDD); SLEEP has no logic output
endmodule

// hdr_lv_x1: header switch (lone row): VDDV = SLEEP ? Z : VDD
module hdr_lv_x1 (SLEEP);
  input SLEEP;
  // header switch: power-only behaviour (VDDV = SLEEP ? off : VDD); SLEEP has no logic output
endmodule

// hdr_lv_x2: header switch (lone row): VDDV = SLEEP ? Z : VDD
module hdr_lv_x2 (SLEEP);
  input SLEEP;
  // header switch: power-only behaviour (VDDV = SLEEP ? off : VDD); SLEEP has no logic output
endmodule

// hdr_lv_x4: header switch (lone row): VDDV = SLEEP ? Z : VDD
module hdr_lv_x4 (SLEEP);
  input SLEEP;
  // header switch: power-only behaviour (VDDV = SLEEP ? off : VDD); SLEEP has no logic output
endmodule

// hdr_hv_x1: header switch (row pair): VDDV = SLEEP ? Z : VDD
module hdr_hv_x1 (SLEEP);
  input SLEEP;
  // header switch: power-only behaviour (VDDV = SLEEP ? off : VDD); SLEEP has no logic output
endmodule

// hdr_hv_x2: header switch (row pair): VDDV = SLEEP ? Z : VDD
module hdr_hv_x2 (SLEEP);
  input SLEEP;
  // header switch: power-only behaviour (VDDV = SLEEP ? off : VDD); SLEEP has no logic output
endmodule

// hdr_hv_x4: header switch (row pair): VDDV = SLEEP ? Z : VDD
module hdr_hv_x4 (SLEEP);
  input SLEEP;
  // header switch: power-only behaviour (VDDV = SLEEP ? off : VDD); SLEEP has no logic output
endmodule

// iso_l: switch-block isolator (left end)
module iso_l ();
endmodule

// iso_r: switch-block isolator (right end)
module iso_r ();
endmodule

// ohc: output-holding cell (always-on): Z+ = A + SLEEP_B'·Z
primitive ohc_udp (z, a, sleep_b);
  output z;
  reg z;
  input a, sleep_b;
  table
    1 ? : ? : 1;
    0 1 : ? : 0;
    0 0 : ? : -;
  endtable
endprimitive

module ohc (A, SLEEP_B, Z);
  input A;
  input SLEEP_B;
  output Z;
  ohc_udp u0 (Z, A, SLEEP_B);
  specify
    if (SLEEP_B) (A +=> Z) = (0.2447, 0.3012);
    if (!SLEEP_B) (A +=> Z) = (0.2778, 0.2778);
    if (!A) (SLEEP_B -=> Z) = (0.2971, 0.2971);
  endspecify
endmodule

// lctl: four-phase latch controller (simple): Rout = Ain = RESET_B·C(Rin, !Aout), LE = !Rout
primitive lctl_udp (rout, rin, aout, reset_b);
  output rout;
  reg rout;
  input rin, aout, reset_b;
  table
    ? ? 0 : ? : 0;
    1 0 1 : ? : 1;
    0 1 1 : ? : 0;
    1 1 1 : ? : -;
    0 0 1 : ? : -;
  endtable
endprimitive

module lctl (Rin, Aout, RESET_B, Rout, Ain, LE);
  input Rin;
  input Aout;
  input RESET_B;
  output Rout;
  output Ain;
  output LE;
  wire iq;
  lctl_udp u0 (iq, Rin, Aout, RESET_B);
  assign Rout = iq;
  assign Ain = iq;
  assign LE = ~iq;
  specify
    if (!Aout && RESET_B) (Rin +=> Rout) = (0.3010, 0.3010);
    if (Aout && RESET_B) (Rin +=> Rout) = (0.2723, 0.2723);
    if (!Rin && RESET_B) (Aout -=> Rout) = (0.3280, 0.3280);
    if (Rin && RESET_B) (Aout -=> Rout) = (0.3698, 0.3698);
    if (Rin && !Aout) (RESET_B +=> Rout) = (0.3187, 0.2167);
    if (!Rin && !Aout) (RESET_B +=> Rout) = (0.2120, 0.2120);
    if (Rin && Aout) (RESET_B +=> Rout) = (0.2159, 0.2159);
    if (!Aout && RESET_B) (Rin +=> Ain) = (0.5818, 0.5818);
    if (Aout && RESET_B) (Rin +=> Ain) = (0.5465, 0.5465);
    if (!Rin && RESET_B) (Aout -=> Ain) = (0.6021, 0.6021);
    if (Rin && RESET_B) (Aout -=> Ain) = (0.6508, 0.6508);
    if (Rin && !Aout) (RESET_B +=> Ain) = (0.5996, 0.4891);
    if (!Rin && !Aout) (RESET_B +=> Ain) = (0.4816, 0.4816);
    if (Rin && Aout) (RESET_B +=> Ain) = (0.4862, 0.4862);
    if (!Aout && RESET_B) (Rin -=> LE) = (0.4503, 0.4503);
    if (Aout && RESET_B) (Rin -=> LE) = (0.4219, 0.4219);
    if (!Rin && RESET_B) (Aout +=> LE) = (0.4777, 0.4777);
    if (Rin && RESET_B) (Aout +=> LE) = (0.5192, 0.5192);
    if (Rin && !Aout) (RESET_B -=> LE) = (0.3642, 0.4680);
    if (!Rin && !Aout) (RESET_B -=> LE) = (0.3575, 0.3575);
    if (Rin && Aout) (RESET_B -=> LE) = (0.3619, 0.3619);
  endspecify
endmodule

// lctl_x2: four-phase latch controller (simple): Rout = Ain = RESET_B·C(Rin, !Aout), LE = !Rout
primitive lctl_x2_udp (rout, rin, aout, reset_b);
  output rout;
  reg rout;
  input rin, aout, reset_b;
  table
    ? ? 0 : ? : 0;
    1 0 1 : ? : 1;
    0 1 1 : ? : 0;
    1 1 1 : ? : -;
    0 0 1 : ? : -;
  endtable
endprimitive

module lctl_x2 (Rin, Aout, RESET_B, Rout, Ain, LE);
  input Rin;
  input Aout;
  input RESET_B;
  output Rout;
  output Ain;
  output LE;
  wire iq;
  lctl_x2_udp u0 (iq, Rin, Aout, RESET_B);
  assign Rout = iq;
  assign Ain = iq;
  assign LE = ~iq;
  specify
    if (!Aout && RESET_B) (Rin +=> Rout) = (0.2715, 0.2715);
    if (Aout && RESET_B) (Rin +=> Rout) = (0.2635, 0.2635);
    if (!Rin && RESET_B) (Aout -=> Rout) = (0.3128, 0.3128);
    if (Rin && RESET_B) (Aout -=> Rout) = (0.3431, 0.3431);
    if (Rin && !Aout) (RESET_B +=> Rout) = (0.2889, 0.2085);
    if (!Rin && !Aout) (RESET_B +=> Rout) = (0.2022, 0.2022);
    if (Rin && Aout) (RESET_B +=> Rout) = (0.2052, 0.2052);
    if (!Aout && RESET_B) (Rin +=> Ain) = (0.5172, 0.5172);
    if (Aout && RESET_B) (Rin +=> Ain) = (0.5022, 0.5022);
    if (!Rin && RESET_B) (Aout -=> Ain) = (0.5515, 0.5515);
    if (Rin && RESET_B) (Aout -=> Ain) = (0.5890, 0.5890);
    if (Rin && !Aout) (RESET_B +=> Ain) = (0.5347, 0.4442);
    if (!Rin && !Aout) (RESET_B +=> Ain) = (0.4358, 0.4358);
    if (Rin && Aout) (RESET_B +=> Ain) = (0.4393, 0.4393);
    if (!Aout && RESET_B) (Rin -=> LE) = (0.3959, 0.3959);
    if (Aout && RESET_B) (Rin -=> LE) = (0.4019, 0.4019);
    if (!Rin && RESET_B) (Aout +=> LE) = (0.4514, 0.4514);
    if (Rin && RESET_B) (Aout +=> LE) = (0.4674, 0.4674);
    if (Rin && !Aout) (RESET_B -=> LE) = (0.3437, 0.4133);
    if (!Rin && !Aout) (RESET_B -=> LE) = (0.3357, 0.3357);
    if (Rin && Aout) (RESET_B -=> LE) = (0.3391, 0.3391);
  endspecify
endmodule

// c2ret: retention C-element: Z+ = SLEEP_B·C(A, B, Z) + SLEEP_B'·(A·B + Z)
primitive c2ret_udp (z, a, b, sleep_b);
  output z;
  reg z;
  input a, b, sleep_b;
  table
    1 1 1 : ? : 1;
    0 0 1 : ? : 0;
    0 1 1 : ? : -;
    1 0 1 : ? : -;
    1 1 0 : ? : 1;
    0 0 0 : ? : -;
    0 1 0 : ? : -;
    1 0 0 : ? : -;
  endtable
endprimitive

module c2ret (A, B, SLEEP_B, Z);
  input A;
  input B;
  input SLEEP_B;
  output Z;
  c2ret_udp u0 (Z, A, B, SLEEP_B);
  specify
    if (B && SLEEP_B) (A +=> Z) = (0.4370, 0.4370);
    if (B && !SLEEP_B) (A +=> Z) = (0.4675, 0.4675);
    if (!B && SLEEP_B) (A +=> Z) = (0.5152, 0.5152);
    if (A && SLEEP_B) (B +=> Z) = (0.4403, 0.4403);
    if (A && !SLEEP_B) (B +=> Z) = (0.4711, 0.4711);
    if (!A && SLEEP_B) (B +=> Z) = (0.5153, 0.5153);
    if (!A && !B) (SLEEP_B -=> Z) = (0.3468, 0.3468);
  endspecify
endmodule

// ohc_iso: output-holding cell (always-on) with its own isolation: Z+ = A + SLEEP_B'·Z
primitive ohc_iso_udp (z, a, sleep_b);
  output z;
  reg z;
  input a, sleep_b;
  table
    1 ? : ? : 1;
    0 1 : ? : 0;
    0 0 : ? : -;
  endtable
endprimitive

module ohc_iso (A, SLEEP_B, Z);
  input A;
  input SLEEP_B;
  output Z;
  ohc_iso_udp u0 (Z, A, SLEEP_B);
  specify
    if (SLEEP_B) (A +=> Z) = (0.2447, 0.3014);
    if (!SLEEP_B) (A +=> Z) = (0.2778, 0.2778);
    if (!A) (SLEEP_B -=> Z) = (0.2973, 0.2973);
  endspecify
endmodule

// rlat: retention latch: Q+ = SLEEP_B·(GATE·D + GATE'·Q) + SLEEP_B'·(GATE·D + Q)
primitive rlat_udp (q, d, gate, sleep_b);
  output q;
  reg q;
  input d, gate, sleep_b;
  table
    1 1 1 : ? : 1;
    0 1 1 : ? : 0;
    ? 0 1 : ? : -;
    1 1 0 : ? : 1;
    0 ? 0 : ? : -;
    1 0 0 : ? : -;
  endtable
endprimitive

module rlat (D, GATE, SLEEP_B, Q);
  input D;
  input GATE;
  input SLEEP_B;
  output Q;
  rlat_udp u0 (Q, D, GATE, SLEEP_B);
  specify
    if (GATE && SLEEP_B) (D +=> Q) = (0.4493, 0.5325);
    if (GATE && !SLEEP_B) (D +=> Q) = (0.4805, 0.4805);
    if (!D && SLEEP_B) (GATE -=> Q) = (0.5758, 0.5758);
    if (D && SLEEP_B) (GATE +=> Q) = (0.4476, 0.4476);
    if (D && !SLEEP_B) (GATE +=> Q) = (0.4789, 0.4789);
    if (!D && GATE) (SLEEP_B -=> Q) = (0.3451, 0.3451);
  endspecify
endmodule

// tap: substrate and NWell tie
module tap ();
endmodule

// tiehi: HI = 1
module tiehi (HI);
  output HI;
  assign HI = 1'b1;
endmodule

// tielo: LO = 0
module tielo (LO);
  output LO;
  assign LO = 1'b0;
endmodule
