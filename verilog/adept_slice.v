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
    (R1 +=> G1) = (0.2562, 0.1767);
    (R2 -=> G1) = (0.3505, 0.3505);
    (R1 -=> G2) = (0.3518, 0.3518);
    (R2 +=> G2) = (0.2559, 0.1761);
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
    (A +=> Z) = (0.2233, 0.2430);
    (B +=> Z) = (0.2263, 0.2429);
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
    (A +=> Z) = (0.1918, 0.2123);
    (B +=> Z) = (0.1954, 0.2131);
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
    (A +=> Z) = (0.2852, 0.3446);
    (B +=> Z) = (0.2890, 0.3473);
    (C +=> Z) = (0.2848, 0.3359);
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
    (A +=> Z) = (0.2800, 0.2576);
    (B +=> Z) = (0.2820, 0.2583);
    (RESET_B +=> Z) = (0.2976, 0.2006);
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
    (A +=> Z) = (0.2489, 0.2483);
    (B +=> Z) = (0.2487, 0.2511);
    (RESET_B +=> Z) = (0.2654, 0.1919);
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
    (P +=> Z) = (0.1894, 0.2308);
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
    (P +=> Z) = (0.1603, 0.1989);
    (M +=> Z) = (0.1870, 0.1870);
  endspecify
endmodule

// dly_1: asymmetric delay, 2 stages, stack of 1: Z = A (rise slow, fall fast)
module dly_1 (A, Z);
  input A;
  output Z;
  assign Z = A;
  specify
    (A +=> Z) = (0.1476, 0.1417);
  endspecify
endmodule

// dly_2: asymmetric delay, 2 stages, stack of 2: Z = A (rise slow, fall fast)
module dly_2 (A, Z);
  input A;
  output Z;
  assign Z = A;
  specify
    (A +=> Z) = (0.2742, 0.1505);
  endspecify
endmodule

// dly_3: asymmetric delay, 2 stages, stack of 4: Z = A (rise slow, fall fast)
module dly_3 (A, Z);
  input A;
  output Z;
  assign Z = A;
  specify
    (A +=> Z) = (0.5825, 0.1720);
  endspecify
endmodule

// dly_4: asymmetric delay, 2 stages, stack of 6: Z = A (rise slow, fall fast)
module dly_4 (A, Z);
  input A;
  output Z;
  assign Z = A;
  specify
    (A +=> Z) = (0.9682, 0.1912);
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
    if (!SLEEP) (A +=> Z) = (0.2846, 0.2243);
    if (SLEEP) (A +=> Z) = (0.2462, 0.2462);
    if (A) (SLEEP -=> Z) = (0.2814, 0.2814);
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
    if (SLEEP_B) (A +=> Z) = (0.2449, 0.3014);
    if (!SLEEP_B) (A +=> Z) = (0.2776, 0.2776);
    if (!A) (SLEEP_B -=> Z) = (0.2974, 0.2974);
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
    if (!Aout && RESET_B) (Rin +=> Rout) = (0.3008, 0.3008);
    if (Aout && RESET_B) (Rin +=> Rout) = (0.2722, 0.2722);
    if (!Rin && RESET_B) (Aout -=> Rout) = (0.3282, 0.3282);
    if (Rin && RESET_B) (Aout -=> Rout) = (0.3697, 0.3697);
    if (Rin && !Aout) (RESET_B +=> Rout) = (0.3186, 0.2166);
    if (!Rin && !Aout) (RESET_B +=> Rout) = (0.2118, 0.2118);
    if (Rin && Aout) (RESET_B +=> Rout) = (0.2159, 0.2159);
    if (!Aout && RESET_B) (Rin +=> Ain) = (0.5819, 0.5819);
    if (Aout && RESET_B) (Rin +=> Ain) = (0.5465, 0.5465);
    if (!Rin && RESET_B) (Aout -=> Ain) = (0.6026, 0.6026);
    if (Rin && RESET_B) (Aout -=> Ain) = (0.6510, 0.6510);
    if (Rin && !Aout) (RESET_B +=> Ain) = (0.5997, 0.4893);
    if (!Rin && !Aout) (RESET_B +=> Ain) = (0.4821, 0.4821);
    if (Rin && Aout) (RESET_B +=> Ain) = (0.4865, 0.4865);
    if (!Aout && RESET_B) (Rin -=> LE) = (0.4504, 0.4504);
    if (Aout && RESET_B) (Rin -=> LE) = (0.4219, 0.4219);
    if (!Rin && RESET_B) (Aout +=> LE) = (0.4779, 0.4779);
    if (Rin && RESET_B) (Aout +=> LE) = (0.5195, 0.5195);
    if (Rin && !Aout) (RESET_B -=> LE) = (0.3644, 0.4682);
    if (!Rin && !Aout) (RESET_B -=> LE) = (0.3576, 0.3576);
    if (Rin && Aout) (RESET_B -=> LE) = (0.3621, 0.3621);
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
    if (!Aout && RESET_B) (Rin +=> Rout) = (0.2701, 0.2701);
    if (Aout && RESET_B) (Rin +=> Rout) = (0.2616, 0.2616);
    if (!Rin && RESET_B) (Aout -=> Rout) = (0.3113, 0.3113);
    if (Rin && RESET_B) (Aout -=> Rout) = (0.3418, 0.3418);
    if (Rin && !Aout) (RESET_B +=> Rout) = (0.2877, 0.2076);
    if (!Rin && !Aout) (RESET_B +=> Rout) = (0.2015, 0.2015);
    if (Rin && Aout) (RESET_B +=> Rout) = (0.2042, 0.2042);
    if (!Aout && RESET_B) (Rin +=> Ain) = (0.5163, 0.5163);
    if (Aout && RESET_B) (Rin +=> Ain) = (0.4986, 0.4986);
    if (!Rin && RESET_B) (Aout -=> Ain) = (0.5484, 0.5484);
    if (Rin && RESET_B) (Aout -=> Ain) = (0.5882, 0.5882);
    if (Rin && !Aout) (RESET_B +=> Ain) = (0.5338, 0.4409);
    if (!Rin && !Aout) (RESET_B +=> Ain) = (0.4324, 0.4324);
    if (Rin && Aout) (RESET_B +=> Ain) = (0.4358, 0.4358);
    if (!Aout && RESET_B) (Rin -=> LE) = (0.3921, 0.3921);
    if (Aout && RESET_B) (Rin -=> LE) = (0.4008, 0.4008);
    if (!Rin && RESET_B) (Aout +=> LE) = (0.4506, 0.4506);
    if (Rin && RESET_B) (Aout +=> LE) = (0.4640, 0.4640);
    if (Rin && !Aout) (RESET_B -=> LE) = (0.3428, 0.4096);
    if (!Rin && !Aout) (RESET_B -=> LE) = (0.3348, 0.3348);
    if (Rin && Aout) (RESET_B -=> LE) = (0.3383, 0.3383);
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
    if (B && SLEEP_B) (A +=> Z) = (0.4367, 0.4367);
    if (B && !SLEEP_B) (A +=> Z) = (0.4673, 0.4673);
    if (!B && SLEEP_B) (A +=> Z) = (0.5151, 0.5151);
    if (A && SLEEP_B) (B +=> Z) = (0.4400, 0.4400);
    if (A && !SLEEP_B) (B +=> Z) = (0.4708, 0.4708);
    if (!A && SLEEP_B) (B +=> Z) = (0.5154, 0.5154);
    if (!A && !B) (SLEEP_B -=> Z) = (0.3467, 0.3467);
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
    if (B && RESET_B && SLEEP_B) (A +=> Z) = (0.6599, 0.6599);
    if (B && RESET_B && !SLEEP_B) (A +=> Z) = (0.7422, 0.7422);
    if (!B && RESET_B && SLEEP_B) (A +=> Z) = (0.6769, 0.6769);
    if (A && RESET_B && SLEEP_B) (B +=> Z) = (0.6614, 0.6614);
    if (A && RESET_B && !SLEEP_B) (B +=> Z) = (0.7438, 0.7438);
    if (!A && RESET_B && SLEEP_B) (B +=> Z) = (0.6764, 0.6764);
    if (A && B && SLEEP_B) (RESET_B +=> Z) = (0.6799, 0.6204);
    if (A && B && !SLEEP_B) (RESET_B +=> Z) = (0.7610, 0.7610);
    if (!A && B && SLEEP_B) (RESET_B +=> Z) = (0.6146, 0.6146);
    if (A && !B && SLEEP_B) (RESET_B +=> Z) = (0.6205, 0.6205);
    if (!A && !B && RESET_B) (SLEEP_B -=> Z) = (0.3753, 0.3753);
    if (!A && !B && !RESET_B) (SLEEP_B -=> Z) = (0.3746, 0.3746);
    if (!A && B && !RESET_B) (SLEEP_B -=> Z) = (0.3750, 0.3750);
    if (A && !B && !RESET_B) (SLEEP_B -=> Z) = (0.3750, 0.3750);
    if (A && B && !RESET_B) (SLEEP_B -=> Z) = (0.3767, 0.3767);
    if (B && RESET_B && SLEEP_B && !Z) (A +=> ZC) = (0.3178, 0.3178);
    if (!B && RESET_B && !SLEEP_B && Z) (A +=> ZC) = (0.2916, 0.2592);
    if (B && RESET_B && !SLEEP_B && !Z) (A +=> ZC) = (0.2871, 0.2871);
    if (!B && RESET_B && SLEEP_B && Z) (A +=> ZC) = (0.2596, 0.2596);
    if (A && RESET_B && SLEEP_B && !Z) (B +=> ZC) = (0.3193, 0.3193);
    if (!A && RESET_B && !SLEEP_B && Z) (B +=> ZC) = (0.2780, 0.2597);
    if (A && RESET_B && !SLEEP_B && !Z) (B +=> ZC) = (0.2893, 0.2893);
    if (!A && RESET_B && SLEEP_B && Z) (B +=> ZC) = (0.2601, 0.2601);
    if (A && B && SLEEP_B && !Z) (RESET_B +=> ZC) = (0.3378, 0.3378);
    if (!A && B && !SLEEP_B && Z) (RESET_B +=> ZC) = (0.2917, 0.2029);
    if (A && !B && !SLEEP_B && Z) (RESET_B +=> ZC) = (0.3021, 0.2080);
    if (A && B && !SLEEP_B && !Z) (RESET_B +=> ZC) = (0.3055, 0.3055);
    if (A && B && !SLEEP_B && Z) (RESET_B +=> ZC) = (0.2443, 0.2072);
    if (!A && B && SLEEP_B && Z) (RESET_B +=> ZC) = (0.2033, 0.2033);
    if (A && !B && SLEEP_B && Z) (RESET_B +=> ZC) = (0.2083, 0.2083);
    if (A && B && SLEEP_B && Z) (RESET_B +=> ZC) = (0.2075, 0.2075);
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
    if (SLEEP_B) (A +=> Z) = (0.2450, 0.3016);
    if (!SLEEP_B) (A +=> Z) = (0.2777, 0.2777);
    if (!A) (SLEEP_B -=> Z) = (0.2976, 0.2976);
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
    if (GATE && SLEEP_B) (D +=> Q) = (0.4490, 0.5326);
    if (GATE && !SLEEP_B) (D +=> Q) = (0.4803, 0.4803);
    if (!D && SLEEP_B) (GATE -=> Q) = (0.5763, 0.5763);
    if (D && SLEEP_B) (GATE +=> Q) = (0.4473, 0.4473);
    if (D && !SLEEP_B) (GATE +=> Q) = (0.4785, 0.4785);
    if (!D && GATE) (SLEEP_B -=> Q) = (0.3449, 0.3449);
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
    (REQ +=> ACK) = (0.2852, 0.1805);
    (REQ -=> SLEEP) = (0.1218, 0.0619);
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
