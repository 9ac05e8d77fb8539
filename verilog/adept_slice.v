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
    (R1 +=> G1) = (0.2535, 0.1752);
    (R2 -=> G1) = (0.3479, 0.3479);
    (R1 -=> G2) = (0.3486, 0.3486);
    (R2 +=> G2) = (0.2528, 0.1743);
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
    (A +=> Z) = (0.2184, 0.2387);
    (B +=> Z) = (0.2214, 0.2384);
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
    (A +=> Z) = (0.1880, 0.2088);
    (B +=> Z) = (0.1915, 0.2095);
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
    (A +=> Z) = (0.2780, 0.3383);
    (B +=> Z) = (0.2809, 0.3394);
    (C +=> Z) = (0.2774, 0.3293);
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
    (A +=> Z) = (0.2738, 0.2524);
    (B +=> Z) = (0.2756, 0.2530);
    (RESET_B +=> Z) = (0.2918, 0.1959);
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
    (A +=> Z) = (0.2428, 0.2439);
    (B +=> Z) = (0.2425, 0.2465);
    (RESET_B +=> Z) = (0.2597, 0.1881);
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
    (P +=> Z) = (0.1841, 0.2262);
    (M +=> Z) = (0.2116, 0.2116);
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
    (P +=> Z) = (0.1567, 0.1956);
    (M +=> Z) = (0.1835, 0.1835);
  endspecify
endmodule

// dly_1: asymmetric delay, 2 stages, stack of 1: Z = A (rise slow, fall fast)
module dly_1 (A, Z);
  input A;
  output Z;
  assign Z = A;
  specify
    (A +=> Z) = (0.1461, 0.1404);
  endspecify
endmodule

// dly_2: asymmetric delay, 2 stages, stack of 2: Z = A (rise slow, fall fast)
module dly_2 (A, Z);
  input A;
  output Z;
  assign Z = A;
  specify
    (A +=> Z) = (0.2721, 0.1496);
  endspecify
endmodule

// dly_3: asymmetric delay, 2 stages, stack of 4: Z = A (rise slow, fall fast)
module dly_3 (A, Z);
  input A;
  output Z;
  assign Z = A;
  specify
    (A +=> Z) = (0.5786, 0.1712);
  endspecify
endmodule

// dly_4: asymmetric delay, 2 stages, stack of 6: Z = A (rise slow, fall fast)
module dly_4 (A, Z);
  input A;
  output Z;
  assign Z = A;
  specify
    (A +=> Z) = (0.9623, 0.1903);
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

// ohc_f: footer output-holding cell (always-on, VDD / true VSS; VSSV passes): Z+ = A·(SLEEP' + Z)
primitive ohc_f_udp (z, a, sleep);
  output z;
  reg z;
  input a, sleep;
  table
    0 ? : ? : 0;
    1 0 : ? : 1;
    1 1 : ? : -;
  endtable
endprimitive

module ohc_f (A, SLEEP, Z);
  input A;
  input SLEEP;
  output Z;
  ohc_f_udp u0 (Z, A, SLEEP);
  specify
    if (!SLEEP) (A +=> Z) = (0.2810, 0.2211);
    if (SLEEP) (A +=> Z) = (0.2430, 0.2430);
    if (A) (SLEEP -=> Z) = (0.2779, 0.2779);
  endspecify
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
    if (SLEEP_B) (A +=> Z) = (0.2374, 0.2946);
    if (!SLEEP_B) (A +=> Z) = (0.2701, 0.2701);
    if (!A) (SLEEP_B -=> Z) = (0.2907, 0.2907);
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
    if (!Aout && RESET_B) (Rin +=> Rout) = (0.2923, 0.2923);
    if (Aout && RESET_B) (Rin +=> Rout) = (0.2653, 0.2653);
    if (!Rin && RESET_B) (Aout -=> Rout) = (0.3212, 0.3212);
    if (Rin && RESET_B) (Aout -=> Rout) = (0.3612, 0.3612);
    if (Rin && !Aout) (RESET_B +=> Rout) = (0.3108, 0.2102);
    if (!Rin && !Aout) (RESET_B +=> Rout) = (0.2055, 0.2055);
    if (Rin && Aout) (RESET_B +=> Rout) = (0.2095, 0.2095);
    if (!Aout && RESET_B) (Rin +=> Ain) = (0.5626, 0.5626);
    if (Aout && RESET_B) (Rin +=> Ain) = (0.5295, 0.5295);
    if (!Rin && RESET_B) (Aout -=> Ain) = (0.5855, 0.5855);
    if (Rin && RESET_B) (Aout -=> Ain) = (0.6317, 0.6317);
    if (Rin && !Aout) (RESET_B +=> Ain) = (0.5811, 0.4723);
    if (!Rin && !Aout) (RESET_B +=> Ain) = (0.4651, 0.4651);
    if (Rin && Aout) (RESET_B +=> Ain) = (0.4696, 0.4696);
    if (!Aout && RESET_B) (Rin -=> LE) = (0.4346, 0.4346);
    if (Aout && RESET_B) (Rin -=> LE) = (0.4084, 0.4084);
    if (!Rin && RESET_B) (Aout +=> LE) = (0.4644, 0.4644);
    if (Rin && RESET_B) (Aout +=> LE) = (0.5037, 0.5037);
    if (Rin && !Aout) (RESET_B -=> LE) = (0.3509, 0.4531);
    if (!Rin && !Aout) (RESET_B -=> LE) = (0.3443, 0.3443);
    if (Rin && Aout) (RESET_B -=> LE) = (0.3488, 0.3488);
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
    if (!Aout && RESET_B) (Rin +=> Rout) = (0.2618, 0.2618);
    if (Aout && RESET_B) (Rin +=> Rout) = (0.2560, 0.2560);
    if (!Rin && RESET_B) (Aout -=> Rout) = (0.3055, 0.3055);
    if (Rin && RESET_B) (Aout -=> Rout) = (0.3335, 0.3335);
    if (Rin && !Aout) (RESET_B +=> Rout) = (0.2799, 0.2026);
    if (!Rin && !Aout) (RESET_B +=> Rout) = (0.1966, 0.1966);
    if (Rin && Aout) (RESET_B +=> Rout) = (0.1992, 0.1992);
    if (!Aout && RESET_B) (Rin +=> Ain) = (0.4992, 0.4992);
    if (Aout && RESET_B) (Rin +=> Ain) = (0.4852, 0.4852);
    if (!Rin && RESET_B) (Aout -=> Ain) = (0.5348, 0.5348);
    if (Rin && RESET_B) (Aout -=> Ain) = (0.5711, 0.5711);
    if (Rin && !Aout) (RESET_B +=> Ain) = (0.5173, 0.4275);
    if (!Rin && !Aout) (RESET_B +=> Ain) = (0.4191, 0.4191);
    if (Rin && Aout) (RESET_B +=> Ain) = (0.4227, 0.4227);
    if (!Aout && RESET_B) (Rin -=> LE) = (0.3780, 0.3780);
    if (Aout && RESET_B) (Rin -=> LE) = (0.3902, 0.3902);
    if (!Rin && RESET_B) (Aout +=> LE) = (0.4398, 0.4398);
    if (Rin && RESET_B) (Aout +=> LE) = (0.4499, 0.4499);
    if (Rin && !Aout) (RESET_B -=> LE) = (0.3323, 0.3961);
    if (!Rin && !Aout) (RESET_B -=> LE) = (0.3244, 0.3244);
    if (Rin && Aout) (RESET_B -=> LE) = (0.3279, 0.3279);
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
    if (B && SLEEP_B) (A +=> Z) = (0.4242, 0.4242);
    if (B && !SLEEP_B) (A +=> Z) = (0.4552, 0.4552);
    if (!B && SLEEP_B) (A +=> Z) = (0.5047, 0.5047);
    if (A && SLEEP_B) (B +=> Z) = (0.4274, 0.4274);
    if (A && !SLEEP_B) (B +=> Z) = (0.4584, 0.4584);
    if (!A && SLEEP_B) (B +=> Z) = (0.5048, 0.5048);
    if (!A && !B) (SLEEP_B -=> Z) = (0.3362, 0.3362);
  endspecify
endmodule

// c2rret: retention C-element with active-low reset and core output: Z+ = SLEEP_B·RESET_B·C(A, B, Z) + SLEEP_B'·(A·B·RESET_B + Z); ZC = RESET_B·C(A, B, Z) (the core, on VDDV)
primitive c2rret_udp (z, a, b, reset_b, sleep_b);
  output z;
  reg z;
  input a, b, reset_b, sleep_b;
  table
    ? ? 0 1 : ? : 0;
    1 1 1 1 : ? : 1;
    0 0 1 1 : ? : 0;
    0 1 1 1 : ? : -;
    1 0 1 1 : ? : -;
    1 1 1 0 : ? : 1;
    ? ? 0 0 : ? : -;
    0 0 1 0 : ? : -;
    0 1 1 0 : ? : -;
    1 0 1 0 : ? : -;
  endtable
endprimitive

module c2rret (A, B, RESET_B, SLEEP_B, Z, ZC);
  input A;
  input B;
  input RESET_B;
  input SLEEP_B;
  output Z;
  output ZC;
  wire iq;
  c2rret_udp u0 (iq, A, B, RESET_B, SLEEP_B);
  assign Z = iq;
  assign ZC = RESET_B & ((A & B) | (iq & (A | B)));
  specify
    if (B && RESET_B && SLEEP_B) (A +=> Z) = (0.6349, 0.6349);
    if (B && RESET_B && !SLEEP_B) (A +=> Z) = (0.7221, 0.7221);
    if (!B && RESET_B && SLEEP_B) (A +=> Z) = (0.6554, 0.6554);
    if (A && RESET_B && SLEEP_B) (B +=> Z) = (0.6365, 0.6365);
    if (A && RESET_B && !SLEEP_B) (B +=> Z) = (0.7172, 0.7172);
    if (!A && RESET_B && SLEEP_B) (B +=> Z) = (0.6549, 0.6549);
    if (A && B && SLEEP_B) (RESET_B +=> Z) = (0.6549, 0.5990);
    if (A && B && !SLEEP_B) (RESET_B +=> Z) = (0.7469, 0.7469);
    if (!A && B && SLEEP_B) (RESET_B +=> Z) = (0.5932, 0.5932);
    if (A && !B && SLEEP_B) (RESET_B +=> Z) = (0.5991, 0.5991);
    if (!A && !B && RESET_B) (SLEEP_B -=> Z) = (0.3679, 0.3679);
    if (!A && !B && !RESET_B) (SLEEP_B -=> Z) = (0.3672, 0.3672);
    if (!A && B && !RESET_B) (SLEEP_B -=> Z) = (0.3676, 0.3676);
    if (A && !B && !RESET_B) (SLEEP_B -=> Z) = (0.3676, 0.3676);
    if (A && B && !RESET_B) (SLEEP_B -=> Z) = (0.3693, 0.3693);
    if (B && RESET_B && SLEEP_B && !Z) (A +=> ZC) = (0.3071, 0.3071);
    if (!B && RESET_B && !SLEEP_B && Z) (A +=> ZC) = (0.2809, 0.2502);
    if (B && RESET_B && !SLEEP_B && !Z) (A +=> ZC) = (0.2772, 0.2772);
    if (!B && RESET_B && SLEEP_B && Z) (A +=> ZC) = (0.2507, 0.2507);
    if (A && RESET_B && SLEEP_B && !Z) (B +=> ZC) = (0.3086, 0.3086);
    if (!A && RESET_B && !SLEEP_B && Z) (B +=> ZC) = (0.2669, 0.2508);
    if (A && RESET_B && !SLEEP_B && !Z) (B +=> ZC) = (0.2785, 0.2785);
    if (!A && RESET_B && SLEEP_B && Z) (B +=> ZC) = (0.2512, 0.2512);
    if (A && B && SLEEP_B && !Z) (RESET_B +=> ZC) = (0.3270, 0.3270);
    if (!A && B && !SLEEP_B && Z) (RESET_B +=> ZC) = (0.2806, 0.1949);
    if (A && !B && !SLEEP_B && Z) (RESET_B +=> ZC) = (0.2913, 0.1996);
    if (A && B && !SLEEP_B && !Z) (RESET_B +=> ZC) = (0.2965, 0.2965);
    if (A && B && !SLEEP_B && Z) (RESET_B +=> ZC) = (0.2343, 0.1991);
    if (!A && B && SLEEP_B && Z) (RESET_B +=> ZC) = (0.1952, 0.1952);
    if (A && !B && SLEEP_B && Z) (RESET_B +=> ZC) = (0.2000, 0.2000);
    if (A && B && SLEEP_B && Z) (RESET_B +=> ZC) = (0.1995, 0.1995);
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
    if (SLEEP_B) (A +=> Z) = (0.2374, 0.2949);
    if (!SLEEP_B) (A +=> Z) = (0.2702, 0.2702);
    if (!A) (SLEEP_B -=> Z) = (0.2909, 0.2909);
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
    if (GATE && SLEEP_B) (D +=> Q) = (0.4368, 0.5223);
    if (GATE && !SLEEP_B) (D +=> Q) = (0.4681, 0.4681);
    if (!D && SLEEP_B) (GATE -=> Q) = (0.5662, 0.5662);
    if (D && SLEEP_B) (GATE +=> Q) = (0.4352, 0.4352);
    if (D && !SLEEP_B) (GATE +=> Q) = (0.4665, 0.4665);
    if (!D && GATE) (SLEEP_B -=> Q) = (0.3347, 0.3347);
  endspecify
endmodule

// seq: sleep-sequencer stage (always-on, senses its own VDDV rail): SLEEP = !REQ, ACK = REQ & (VDDV up)
module seq (REQ, SLEEP, ACK);
  input REQ;
  output ACK;
  output SLEEP;
  assign ACK = REQ;
  assign SLEEP = ~REQ;
  specify
    (REQ +=> ACK) = (0.2837, 0.1795);
    (REQ -=> SLEEP) = (0.1197, 0.0607);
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
