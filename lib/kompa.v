// KOMPA standard cells for sky130A: generated from kompa/cells by kompa.views (do not edit).
// Path delays: tt Liberty at input slew / load index 4 of 7; 0 where a cell is not characterized yet.
`timescale 1ns / 1ps

// kompa__a211oi_1: AND-OR-invert: Y = ~((A1 & A2) | B1 | C1), one island per row, each input's n and p gates in one column.
`celldefine
module kompa__a211oi_1 (A1, A2, B1, C1,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A1;
  input A2;
  input B1;
  input C1;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~((A1 & A2) | B1 | C1);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A1 -=> Y) = (0.2627, 0.1165);
    (A2 -=> Y) = (0.2935, 0.1146);
    if (A1==1'b0 & A2==1'b0 & C1==1'b0) (B1 -=> Y) = (0.2098, 0.0849);
    if (A1==1'b0 & A2==1'b1 & C1==1'b0) (B1 -=> Y) = (0.2416, 0.0853);
    if (A1==1'b1 & A2==1'b0 & C1==1'b0) (B1 -=> Y) = (0.2746, 0.0857);
    if (A1==1'b0 & A2==1'b0 & B1==1'b0) (C1 -=> Y) = (0.1847, 0.0757);
    if (A1==1'b0 & A2==1'b1 & B1==1'b0) (C1 -=> Y) = (0.2056, 0.0759);
    if (A1==1'b1 & A2==1'b0 & B1==1'b0) (C1 -=> Y) = (0.2388, 0.0763);
  endspecify
endmodule
`endcelldefine

// kompa__a21o_1: AND-OR: the inverting gate (n1 = ~((A1 & A2) | B1)), a diffusion break, an output inverter (nfet 0.84 / hvt pfet 1.29 at L 0.18); sizes of the first stage: kompa/cells/_rowkit.py.
`celldefine
module kompa__a21o_1 (A1, A2, B1,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A1;
  input A2;
  input B1;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = (A1 & A2) | B1;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A1 +=> X) = (0.1811, 0.2213);
    (A2 +=> X) = (0.1796, 0.2454);
    if (A1==1'b0 & A2==1'b0) (B1 +=> X) = (0.1385, 0.1741);
    if (A1==1'b0 & A2==1'b1) (B1 +=> X) = (0.1389, 0.1981);
    if (A1==1'b1 & A2==1'b0) (B1 +=> X) = (0.1462, 0.2231);
  endspecify
endmodule
`endcelldefine

// kompa__a21oi_1: AND-OR-invert: Y = ~((A1 & A2) | B1), one island per row, each input's n and p gates in one column.
`celldefine
module kompa__a21oi_1 (A1, A2, B1,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A1;
  input A2;
  input B1;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~((A1 & A2) | B1);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A1 -=> Y) = (0.1879, 0.1055);
    (A2 -=> Y) = (0.2100, 0.1038);
    if (A1==1'b0 & A2==1'b0) (B1 -=> Y) = (0.1400, 0.0722);
    if (A1==1'b0 & A2==1'b1) (B1 -=> Y) = (0.1650, 0.0726);
    if (A1==1'b1 & A2==1'b0) (B1 -=> Y) = (0.1884, 0.0730);
  endspecify
endmodule
`endcelldefine

// kompa__a21oi_2: AND-OR-invert: Y = ~((A1 & A2) | B1), one island per row, each input's n and p gates in one column.
`celldefine
module kompa__a21oi_2 (A1, A2, B1,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A1;
  input A2;
  input B1;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~((A1 & A2) | B1);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A1 -=> Y) = (0.1820, 0.1031);
    (A2 -=> Y) = (0.2034, 0.1009);
    if (A1==1'b0 & A2==1'b0) (B1 -=> Y) = (0.1351, 0.0697);
    if (A1==1'b0 & A2==1'b1) (B1 -=> Y) = (0.1582, 0.0702);
    if (A1==1'b1 & A2==1'b0) (B1 -=> Y) = (0.1816, 0.0705);
  endspecify
endmodule
`endcelldefine

// kompa__a22o_1: AND-OR: the inverting gate (n1 = ~((A1 & A2) | (B1 & B2))), a diffusion break, an output inverter (nfet 0.84 / hvt pfet 1.29 at L 0.18); sizes of the first stage: kompa/cells/_rowkit.py.
`celldefine
module kompa__a22o_1 (A1, A2, B1, B2,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A1;
  input A2;
  input B1;
  input B2;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = (A1 & A2) | (B1 & B2);
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    if (A2==1'b1 & B1==1'b0 & B2==1'b0) (A1 +=> X) = (0.1721, 0.1842);
    if (A2==1'b1 & B1==1'b0 & B2==1'b1) (A1 +=> X) = (0.1726, 0.2106);
    if (A2==1'b1 & B1==1'b1 & B2==1'b0) (A1 +=> X) = (0.1833, 0.2363);
    if (A1==1'b1 & B1==1'b0 & B2==1'b0) (A2 +=> X) = (0.1758, 0.2081);
    if (A1==1'b1 & B1==1'b0 & B2==1'b1) (A2 +=> X) = (0.1764, 0.2436);
    if (A1==1'b1 & B1==1'b1 & B2==1'b0) (A2 +=> X) = (0.1869, 0.2691);
    if (A1==1'b0 & A2==1'b0 & B2==1'b1) (B1 +=> X) = (0.1999, 0.2144);
    if (A1==1'b0 & A2==1'b1 & B2==1'b1) (B1 +=> X) = (0.1893, 0.2342);
    if (A1==1'b1 & A2==1'b0 & B2==1'b1) (B1 +=> X) = (0.2048, 0.2685);
    if (A1==1'b0 & A2==1'b0 & B1==1'b1) (B2 +=> X) = (0.1988, 0.2335);
    if (A1==1'b0 & A2==1'b1 & B1==1'b1) (B2 +=> X) = (0.1881, 0.2588);
    if (A1==1'b1 & A2==1'b0 & B1==1'b1) (B2 +=> X) = (0.2035, 0.2927);
  endspecify
endmodule
`endcelldefine

// kompa__a22oi_1: AND-OR-invert: Y = ~((A1 & A2) | (B1 & B2)), one island per row, each input's n and p gates in one column.
`celldefine
module kompa__a22oi_1 (A1, A2, B1, B2,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~((A1 & A2) | (B1 & B2));
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    if (A2==1'b1 & B1==1'b0 & B2==1'b0) (A1 -=> Y) = (0.1479, 0.0965);
    if (A2==1'b1 & B1==1'b0 & B2==1'b1) (A1 -=> Y) = (0.1754, 0.0971);
    if (A2==1'b1 & B1==1'b1 & B2==1'b0) (A1 -=> Y) = (0.1995, 0.0976);
    if (A1==1'b1 & B1==1'b0 & B2==1'b0) (A2 -=> Y) = (0.1679, 0.0982);
    if (A1==1'b1 & B1==1'b0 & B2==1'b1) (A2 -=> Y) = (0.2034, 0.0988);
    if (A1==1'b1 & B1==1'b1 & B2==1'b0) (A2 -=> Y) = (0.2272, 0.0992);
    if (A1==1'b0 & A2==1'b0 & B2==1'b1) (B1 -=> Y) = (0.1762, 0.1211);
    if (A1==1'b0 & A2==1'b1 & B2==1'b1) (B1 -=> Y) = (0.1991, 0.1110);
    if (A1==1'b1 & A2==1'b0 & B2==1'b1) (B1 -=> Y) = (0.2292, 0.1114);
    if (A1==1'b0 & A2==1'b0 & B1==1'b1) (B2 -=> Y) = (0.1936, 0.1199);
    if (A1==1'b0 & A2==1'b1 & B1==1'b1) (B2 -=> Y) = (0.2217, 0.1096);
    if (A1==1'b1 & A2==1'b0 & B1==1'b1) (B2 -=> Y) = (0.2516, 0.1101);
  endspecify
endmodule
`endcelldefine

// kompa__a2bb2oi_1: Y = ~(~A1_N & ~A2_N | B1 & B2): n1 = NOR(A1_N, A2_N), then Y = AOI21(B1, B2; n1); a diffusion break between the two stages.
`celldefine
module kompa__a2bb2oi_1 (A1_N, A2_N, B1, B2,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A1_N;
  input A2_N;
  input B1;
  input B2;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~((~A1_N & ~A2_N) | (B1 & B2));
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    if (A2_N==1'b0 & B1==1'b0 & B2==1'b0) (A1_N +=> Y) = (0.1746, 0.2228);
    if (A2_N==1'b0 & B1==1'b0 & B2==1'b1) (A1_N +=> Y) = (0.2022, 0.2231);
    if (A2_N==1'b0 & B1==1'b1 & B2==1'b0) (A1_N +=> Y) = (0.2260, 0.2235);
    if (A1_N==1'b0 & B1==1'b0 & B2==1'b0) (A2_N +=> Y) = (0.1649, 0.2084);
    if (A1_N==1'b0 & B1==1'b0 & B2==1'b1) (A2_N +=> Y) = (0.1925, 0.2088);
    if (A1_N==1'b0 & B1==1'b1 & B2==1'b0) (A2_N +=> Y) = (0.2163, 0.2091);
    if (A1_N==1'b0 & A2_N==1'b1 & B2==1'b1) (B1 -=> Y) = (0.1901, 0.1057);
    if (A1_N==1'b1 & A2_N==1'b0 & B2==1'b1) (B1 -=> Y) = (0.1901, 0.1057);
    if (A1_N==1'b1 & A2_N==1'b1 & B2==1'b1) (B1 -=> Y) = (0.1895, 0.1057);
    if (A1_N==1'b0 & A2_N==1'b1 & B1==1'b1) (B2 -=> Y) = (0.2122, 0.1040);
    if (A1_N==1'b1 & A2_N==1'b0 & B1==1'b1) (B2 -=> Y) = (0.2122, 0.1040);
    if (A1_N==1'b1 & A2_N==1'b1 & B1==1'b1) (B2 -=> Y) = (0.2115, 0.1040);
  endspecify
endmodule
`endcelldefine

// kompa__and2_1: 2-input AND: NAND (nfet stack 1, hvt pfets 1.29 at L 0.18) and a 1-finger output inverter on the same island.
`celldefine
module kompa__and2_1 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A & B;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1579, 0.1729);
    (B +=> X) = (0.1573, 0.1563);
  endspecify
endmodule
`endcelldefine

// kompa__and2_2: 2-input AND: NAND (nfet stack 1, hvt pfets 1.29 at L 0.18) and a 2-finger output inverter on the same island.
`celldefine
module kompa__and2_2 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A & B;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1770, 0.2018);
    (B +=> X) = (0.1775, 0.1852);
  endspecify
endmodule
`endcelldefine

// kompa__and3_1: 3-input AND: NAND (nfet stack 1.2, hvt pfets 1.29 at L 0.18) and a 1-finger output inverter on the same island.
`celldefine
module kompa__and3_1 (A, B, C,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
  input B;
  input C;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A & B & C;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1841, 0.1982);
    (B +=> X) = (0.1829, 0.1814);
    (C +=> X) = (0.1768, 0.1620);
  endspecify
endmodule
`endcelldefine

// kompa__and4_1: 4-input AND: NAND (nfet stack 1.2, hvt pfets 1.29 at L 0.18) and a 1-finger output inverter on the same island.
`celldefine
module kompa__and4_1 (A, B, C, D,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
  input B;
  input C;
  input D;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A & B & C & D;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.2250, 0.2183);
    (B +=> X) = (0.2215, 0.2037);
    (C +=> X) = (0.2149, 0.1872);
    (D +=> X) = (0.2033, 0.1678);
  endspecify
endmodule
`endcelldefine

// kompa__buf_1: Buffer in one gate column, stages stacked: the input inverter in the inner rows (nfet 0.55, hvt pfet 0.505), the output inverter in the outer rows (nfet 0.68, hvt pfet 0.975); nfets at L 0.18, pfets at L 0.18. The inner pfet is as wide as the p gap's poly contact allows (0.505: poly.2 to its end cap), and narrow hvt pfets leak more per device (W 0.5: 1.6 pA, W 1.0: 0.34 pA at L 0.18).
`celldefine
module kompa__buf_1 (A,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1502, 0.2019);
  endspecify
endmodule
`endcelldefine

// kompa__buf_16: Buffer in tall strips: 3 input and 8 output gate columns sharing a rail contact, each an nfet 1.1 (L 0.18) and an hvt pfet 1.8 (L 0.15).
`celldefine
module kompa__buf_16 (A,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1589, 0.1803);
  endspecify
endmodule
`endcelldefine

// kompa__buf_2: Buffer in two rows per polarity: input and output inverter side by side in all four strips (A and n1 each one poly line through all four; a one-row input inverter would need its own poly contacts in both gaps, leaving none for n1's column beside it). 4 sites against 5; compare bench (20 fF / 50 ps): 1.14x the kit's delay (one row: 1.10x), 1.63x its energy (1.71x).
`celldefine
module kompa__buf_2 (A,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1482, 0.1518);
  endspecify
endmodule
`endcelldefine

// kompa__buf_4: Buffer in tall strips: 1 input and 2 output gate columns sharing a rail contact, each an nfet 1.4 (L 0.18) and an hvt pfet 2.2 (L 0.15). 5 sites: with one output column (4 sites) it drives like the kit's buf_1 (1.43x the kit's delay at 50 fF), stacked in one column (3 sites) 1.39x at 20 fF.
`celldefine
module kompa__buf_4 (A,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1377, 0.1587);
  endspecify
endmodule
`endcelldefine

// kompa__buf_8: Buffer in tall strips: 2 input and 3 output gate columns sharing a rail contact, each an nfet 1.5 (L 0.18) and an hvt pfet 2.3 (L 0.15).
`celldefine
module kompa__buf_8 (A,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1380, 0.1488);
  endspecify
endmodule
`endcelldefine

// kompa__ckdly_1: Clock delay: CLKd = CLK delayed by Td (4-stack inverter + inverter).
`celldefine
module kompa__ckdly_1 (CLK,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  CLKd
);
  output CLKd;
  input CLK;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire CLKd_f;
  assign CLKd_f = CLK;
`ifdef USE_POWER_PINS
  assign CLKd = pwrgood ? CLKd_f : 1'bx;
`else
  assign CLKd = CLKd_f;
`endif
  specify
    (CLK +=> CLKd) = (0.4500, 0.6575);
  endspecify
endmodule
`endcelldefine

// kompa__clkbuf_1: Clock buffer. Buffer in one gate column, stages stacked: the input inverter in the inner rows (nfet 0.55, hvt pfet 0.505), the output inverter in the outer rows (nfet 0.6, hvt pfet 0.975); nfets at L 0.18, pfets at L 0.18. The inner pfet is as wide as the p gap's poly contact allows (0.505: poly.2 to its end cap), and narrow hvt pfets leak more per device (W 0.5: 1.6 pA, W 1.0: 0.34 pA at L 0.18).
`celldefine
module kompa__clkbuf_1 (A,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1481, 0.2038);
  endspecify
endmodule
`endcelldefine

// kompa__clkbuf_16: Buffer in tall strips: 3 input and 8 output gate columns sharing a rail contact, each an nfet 0.7 (L 0.18) and an hvt pfet 1.6 (L 0.18). Clock buffer; pull-ups at L 0.18 (at 0.15 its leakage is 0.48x the kit's).
`celldefine
module kompa__clkbuf_16 (A,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1902, 0.2100);
  endspecify
endmodule
`endcelldefine

// kompa__clkbuf_4: Buffer in tall strips: 1 input and 2 output gate columns sharing a rail contact, each an nfet 0.8 (L 0.18) and an hvt pfet 2 (L 0.18). Clock buffer; 5 sites (see buf_4).
`celldefine
module kompa__clkbuf_4 (A,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1704, 0.1890);
  endspecify
endmodule
`endcelldefine

// kompa__clkinv_1: Clock inverter, balanced rise/fall: Inverter, 1 finger of nfet 0.65 / hvt pfet 1.5 at L 0.18.
`celldefine
module kompa__clkinv_1 (A,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~A;
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.1124, 0.0774);
  endspecify
endmodule
`endcelldefine

// kompa__clkinv_4: Inverter in tall strips: 2 gate columns, each an nfet 0.84 (L 0.18) in the n half and an hvt pfet 2.3 (L 0.15) in the p half. Clock inverter.
`celldefine
module kompa__clkinv_4 (A,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~A;
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.1084, 0.0914);
  endspecify
endmodule
`endcelldefine

// kompa__cmpbit_1: Bit-compare leg: pulls the shared dynamic node Z low when A != B (AN, BN complements).
`celldefine
module kompa__cmpbit_1 (A, AN, B, BN,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Z
);
  output Z;
  input A;
  input AN;
  input B;
  input BN;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Z_f;
  assign Z_f = ((A & BN) | (AN & B)) ? 1'b0 : 1'bz;
`ifdef USE_POWER_PINS
  assign Z = pwrgood ? Z_f : 1'bx;
`else
  assign Z = Z_f;
`endif
  specify
    (A -=> Z) = (0.0883, 0.0883);
    (AN -=> Z) = (0.0883, 0.0883);
    (B -=> Z) = (0.0846, 0.0846);
    (BN -=> Z) = (0.0846, 0.0846);
  endspecify
endmodule
`endcelldefine

// kompa__conb_1: Tie-high and tie-low in one column (3 sites): HI is a pfet drain held on by LO, LO an nfet drain held on by HI; no gate sees a rail directly (the two-loop form, a pfet and an nfet per output, took two columns: 4 sites).
`celldefine
module kompa__conb_1 (
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  HI, LO
);
  output HI;
  output LO;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire HI_f;
  wire LO_f;
  assign HI_f = 1'b1;
  assign LO_f = 1'b0;
`ifdef USE_POWER_PINS
  assign HI = pwrgood ? HI_f : 1'bx;
  assign LO = pwrgood ? LO_f : 1'bx;
`else
  assign HI = HI_f;
  assign LO = LO_f;
`endif
endmodule
`endcelldefine

// kompa__dbuf_1: Footless domino 1-input OR with keeper: dn precharged while CLK is low.
`celldefine
module kompa__dbuf_1 (A, CLK,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
  input CLK;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  reg dn_q;
  initial dn_q = 1'bx;
  always @* begin
    if (A) dn_q = 1'b0;
    else if (~CLK) dn_q = 1'b1;
  end
  assign X_f = (~dn_q);
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1961, 0.1961);
    (negedge CLK => (X : CLK)) = (0.1565, 0.1565);
    $setup(negedge A, posedge CLK, 0.0000);
  endspecify
endmodule
`endcelldefine

// kompa__decap4: Decoupling capacitor: cross-tied gates, no gate on a rail; capacitance VPWR-VGND 8.1 fF (tt, extracted, small-signal at 1 MHz).
`celldefine
module kompa__decap4 (
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif
endmodule
`endcelldefine

// kompa__dfrbp_1: Rising-edge D flip-flop with asynchronous active-low reset and complementary outputs: dfxtp_1 with a NOR in the master and a NAND in the slave.
`celldefine
module kompa__dfrbp_1 (CLK, D, RESET_B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Q, Q_N
);
  output Q;
  output Q_N;
  input CLK;
  input D;
  input RESET_B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Q_f;
  wire Q_N_f;
  reg notifier;
  reg iq;
  initial iq = 1'bx;
  always @(posedge CLK or negedge RESET_B) begin
    if (!RESET_B) iq <= 1'b0;
    else iq <= D;
  end
  always @(notifier) iq <= 1'bx;
  assign Q_f = iq;
  assign Q_N_f = ~iq;
`ifdef USE_POWER_PINS
  assign Q = pwrgood ? Q_f : 1'bx;
  assign Q_N = pwrgood ? Q_N_f : 1'bx;
`else
  assign Q = Q_f;
  assign Q_N = Q_N_f;
`endif
  specify
    (posedge CLK => (Q : D)) = (1.3855, 1.1383);
    (negedge RESET_B => (Q : RESET_B)) = (1.1745, 1.1745);
    (posedge CLK => (Q_N : D)) = (1.8683, 2.3084);
    (negedge RESET_B => (Q_N : RESET_B)) = (1.9038, 1.9038);
    $setuphold(posedge CLK, D, 0.2000, 0.0200, notifier);
    $recrem(posedge RESET_B, posedge CLK, 0.1600, 0.0000, notifier);
    $width(negedge RESET_B, 0.3100, 0, notifier);
    $width(posedge CLK, 0.3700, 0, notifier);
    $width(negedge CLK, 0.3700, 0, notifier);
  endspecify
endmodule
`endcelldefine

// kompa__dfrtp_1: Rising-edge D flip-flop with asynchronous active-low reset: dfxtp_1 with a NOR in the master and a NAND in the slave.
`celldefine
module kompa__dfrtp_1 (CLK, D, RESET_B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Q
);
  output Q;
  input CLK;
  input D;
  input RESET_B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Q_f;
  reg notifier;
  reg iq;
  initial iq = 1'bx;
  always @(posedge CLK or negedge RESET_B) begin
    if (!RESET_B) iq <= 1'b0;
    else iq <= D;
  end
  always @(notifier) iq <= 1'bx;
  assign Q_f = iq;
`ifdef USE_POWER_PINS
  assign Q = pwrgood ? Q_f : 1'bx;
`else
  assign Q = Q_f;
`endif
  specify
    (posedge CLK => (Q : D)) = (1.2117, 0.9822);
    (negedge RESET_B => (Q : RESET_B)) = (1.1543, 1.1543);
    $setuphold(posedge CLK, D, 0.2400, 0.0000, notifier);
    $recrem(posedge RESET_B, posedge CLK, 0.2200, 0.0000, notifier);
    $width(negedge RESET_B, 0.2900, 0, notifier);
    $width(posedge CLK, 0.3900, 0, notifier);
    $width(negedge CLK, 0.3900, 0, notifier);
  endspecify
endmodule
`endcelldefine

// kompa__dfstp_1: Rising-edge D flip-flop with asynchronous active-low set: dfxtp_1 with a NAND in the master and a NOR in the slave.
`celldefine
module kompa__dfstp_1 (CLK, D, SET_B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Q
);
  output Q;
  input CLK;
  input D;
  input SET_B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Q_f;
  reg notifier;
  reg iq;
  initial iq = 1'bx;
  always @(posedge CLK or negedge SET_B) begin
    if (!SET_B) iq <= 1'b1;
    else iq <= D;
  end
  always @(notifier) iq <= 1'bx;
  assign Q_f = iq;
`ifdef USE_POWER_PINS
  assign Q = pwrgood ? Q_f : 1'bx;
`else
  assign Q = Q_f;
`endif
  specify
    (posedge CLK => (Q : D)) = (1.2450, 0.9774);
    (negedge SET_B => (Q : SET_B)) = (1.4439, 1.4439);
    $setuphold(posedge CLK, D, 0.2200, 0.0000, notifier);
    $recrem(posedge SET_B, posedge CLK, 0.0000, 0.2000, notifier);
    $width(negedge SET_B, 0.2500, 0, notifier);
    $width(posedge CLK, 0.3500, 0, notifier);
    $width(negedge CLK, 0.3500, 0, notifier);
  endspecify
endmodule
`endcelldefine

// kompa__dfxtp_1: Rising-edge D flip-flop: clocked-inverter master, transmission-gate slave, clocked keepers, internal clock buffers.
`celldefine
module kompa__dfxtp_1 (CLK, D,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Q
);
  output Q;
  input CLK;
  input D;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Q_f;
  reg notifier;
  reg iq;
  initial iq = 1'bx;
  always @(posedge CLK) begin
    iq <= D;
  end
  always @(notifier) iq <= 1'bx;
  assign Q_f = iq;
`ifdef USE_POWER_PINS
  assign Q = pwrgood ? Q_f : 1'bx;
`else
  assign Q = Q_f;
`endif
  specify
    (posedge CLK => (Q : D)) = (1.1853, 0.8941);
    $setuphold(posedge CLK, D, 0.1600, 0.0000, notifier);
    $width(posedge CLK, 0.3300, 0, notifier);
    $width(negedge CLK, 0.3300, 0, notifier);
  endspecify
endmodule
`endcelldefine

// kompa__dfxtp_2: Rising-edge D flip-flop: clocked-inverter master, transmission-gate slave, clocked keepers, internal clock buffers.
`celldefine
module kompa__dfxtp_2 (CLK, D,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Q
);
  output Q;
  input CLK;
  input D;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Q_f;
  reg notifier;
  reg iq;
  initial iq = 1'bx;
  always @(posedge CLK) begin
    iq <= D;
  end
  always @(notifier) iq <= 1'bx;
  assign Q_f = iq;
`ifdef USE_POWER_PINS
  assign Q = pwrgood ? Q_f : 1'bx;
`else
  assign Q = Q_f;
`endif
  specify
    (posedge CLK => (Q : D)) = (1.2098, 0.9343);
    $setuphold(posedge CLK, D, 0.1600, 0.0000, notifier);
    $width(posedge CLK, 0.3300, 0, notifier);
    $width(negedge CLK, 0.3300, 0, notifier);
  endspecify
endmodule
`endcelldefine

// kompa__dfxtp_4: Rising-edge D flip-flop: clocked-inverter master, transmission-gate slave, clocked keepers, internal clock buffers.
`celldefine
module kompa__dfxtp_4 (CLK, D,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Q
);
  output Q;
  input CLK;
  input D;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Q_f;
  reg notifier;
  reg iq;
  initial iq = 1'bx;
  always @(posedge CLK) begin
    iq <= D;
  end
  always @(notifier) iq <= 1'bx;
  assign Q_f = iq;
`ifdef USE_POWER_PINS
  assign Q = pwrgood ? Q_f : 1'bx;
`else
  assign Q = Q_f;
`endif
  specify
    (posedge CLK => (Q : D)) = (1.2660, 1.0161);
    $setuphold(posedge CLK, D, 0.1400, 0.0000, notifier);
    $width(posedge CLK, 0.3300, 0, notifier);
    $width(negedge CLK, 0.3300, 0, notifier);
  endspecify
endmodule
`endcelldefine

// kompa__dlclkp_1: Integrated clock gate (latch-based, positive edge): GATE is latched while CLK = 0; GCLK = CLK & latched GATE.
`celldefine
module kompa__dlclkp_1 (CLK, GATE,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  GCLK
);
  output GCLK;
  input CLK;
  input GATE;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire GCLK_f;
  reg notifier;
  reg iq;
  initial iq = 1'bx;
  always @* if (!CLK) iq = GATE;
  always @(notifier) iq = 1'bx;
  assign GCLK_f = CLK & iq;
`ifdef USE_POWER_PINS
  assign GCLK = pwrgood ? GCLK_f : 1'bx;
`else
  assign GCLK = GCLK_f;
`endif
  specify
    (CLK +=> GCLK) = (1.0487, 0.9414);
    $setuphold(posedge CLK, GATE, 0.3000, 0.0000, notifier);
    $width(negedge CLK, 0.3300, 0, notifier);
  endspecify
endmodule
`endcelldefine

// kompa__dlxtp_1: Latch, transparent while GATE = 1: input inverter and transmission gate, clocked keeper.
`celldefine
module kompa__dlxtp_1 (D, GATE,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Q
);
  output Q;
  input D;
  input GATE;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Q_f;
  reg notifier;
  reg iq;
  initial iq = 1'bx;
  always @* if (GATE) iq = D;
  always @(notifier) iq = 1'bx;
  assign Q_f = iq;
`ifdef USE_POWER_PINS
  assign Q = pwrgood ? Q_f : 1'bx;
`else
  assign Q = Q_f;
`endif
  specify
    (D +=> Q) = (1.0434, 1.2283);
    (posedge GATE => (Q : D)) = (1.0764, 0.8144);
    $setuphold(negedge GATE, D, 0.1800, 0.0400, notifier);
    $width(posedge GATE, 0.2300, 0, notifier);
  endspecify
endmodule
`endcelldefine

// kompa__dor16_cp: Conditional-precharge 16-input OR buffer: dn precharged only for Td after CLK rises (pfet CLKd + nfet CLK in series), keeper, SLEEP holds dn low.
`celldefine
module kompa__dor16_cp (A0, A1, A2, A3, A4, A5, A6, A7, A8, A9, A10, A11, A12, A13, A14, A15, CLK, CLKd, SLEEP,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A0;
  input A1;
  input A2;
  input A3;
  input A4;
  input A5;
  input A6;
  input A7;
  input A8;
  input A9;
  input A10;
  input A11;
  input A12;
  input A13;
  input A14;
  input A15;
  input CLK;
  input CLKd;
  input SLEEP;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  reg dn_q;
  initial dn_q = 1'bx;
  always @* begin
    if (A0 | A1 | A10 | A11 | A12 | A13 | A14 | A15 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | SLEEP) dn_q = 1'b0;
    else if ((CLK & ~CLKd)) dn_q = 1'b1;
  end
  assign X_f = (~dn_q);
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A0 +=> X) = (0.3850, 0.3850);
    (A10 +=> X) = (0.3851, 0.3851);
    (A11 +=> X) = (0.3849, 0.3849);
    (A12 +=> X) = (0.3851, 0.3851);
    (A13 +=> X) = (0.3849, 0.3849);
    (A14 +=> X) = (0.3851, 0.3851);
    (A15 +=> X) = (0.3853, 0.3853);
    (A1 +=> X) = (0.3849, 0.3849);
    (A2 +=> X) = (0.3851, 0.3851);
    (A3 +=> X) = (0.3849, 0.3849);
    (A4 +=> X) = (0.3851, 0.3851);
    (A5 +=> X) = (0.3849, 0.3849);
    (A6 +=> X) = (0.3851, 0.3851);
    (A7 +=> X) = (0.3849, 0.3849);
    (A8 +=> X) = (0.3851, 0.3851);
    (A9 +=> X) = (0.3849, 0.3849);
    (posedge CLK => (X : CLK)) = (0.5744, 0.5744);
    (SLEEP +=> X) = (0.3853, 0.3853);
    $setup(negedge A0, posedge CLKd, 0.0599);
    $setup(negedge A1, posedge CLKd, 0.0599);
    $setup(negedge A2, posedge CLKd, 0.0637);
    $setup(negedge A3, posedge CLKd, 0.0599);
    $setup(negedge A4, posedge CLKd, 0.0637);
    $setup(negedge A5, posedge CLKd, 0.0599);
    $setup(negedge A6, posedge CLKd, 0.0637);
    $setup(negedge A7, posedge CLKd, 0.0599);
    $setup(negedge A8, posedge CLKd, 0.0637);
    $setup(negedge A9, posedge CLKd, 0.0599);
    $setup(negedge A10, posedge CLKd, 0.0637);
    $setup(negedge A11, posedge CLKd, 0.0599);
    $setup(negedge A12, posedge CLKd, 0.0637);
    $setup(negedge A13, posedge CLKd, 0.0599);
    $setup(negedge A14, posedge CLKd, 0.0637);
    $setup(negedge A15, posedge CLKd, 0.0637);
    $setup(negedge SLEEP, posedge CLKd, 0.0637);
    $hold(posedge CLK, posedge CLKd, 0.1646);
  endspecify
endmodule
`endcelldefine

// kompa__dor8_1: Footless domino 8-input OR with keeper: dn precharged while CLK is low.
`celldefine
module kompa__dor8_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A0;
  input A1;
  input A2;
  input A3;
  input A4;
  input A5;
  input A6;
  input A7;
  input CLK;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  reg dn_q;
  initial dn_q = 1'bx;
  always @* begin
    if (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7) dn_q = 1'b0;
    else if (~CLK) dn_q = 1'b1;
  end
  assign X_f = (~dn_q);
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A0 +=> X) = (0.2307, 0.2307);
    (A1 +=> X) = (0.2306, 0.2306);
    (A2 +=> X) = (0.2308, 0.2308);
    (A3 +=> X) = (0.2305, 0.2305);
    (A4 +=> X) = (0.2307, 0.2307);
    (A5 +=> X) = (0.2306, 0.2306);
    (A6 +=> X) = (0.2309, 0.2309);
    (A7 +=> X) = (0.2312, 0.2312);
    (negedge CLK => (X : CLK)) = (0.1791, 0.1791);
    $setup(negedge A0, posedge CLK, 0.0000);
    $setup(negedge A1, posedge CLK, 0.0000);
    $setup(negedge A2, posedge CLK, 0.0000);
    $setup(negedge A3, posedge CLK, 0.0000);
    $setup(negedge A4, posedge CLK, 0.0000);
    $setup(negedge A5, posedge CLK, 0.0000);
    $setup(negedge A6, posedge CLK, 0.0000);
    $setup(negedge A7, posedge CLK, 0.0000);
  endspecify
endmodule
`endcelldefine

// kompa__dor8_cp: Conditional-precharge 8-input OR buffer: dn precharged only for Td after CLK rises (pfet CLKd + nfet CLK in series), keeper, SLEEP holds dn low.
`celldefine
module kompa__dor8_cp (A0, A1, A2, A3, A4, A5, A6, A7, CLK, CLKd, SLEEP,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A0;
  input A1;
  input A2;
  input A3;
  input A4;
  input A5;
  input A6;
  input A7;
  input CLK;
  input CLKd;
  input SLEEP;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  reg dn_q;
  initial dn_q = 1'bx;
  always @* begin
    if (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | SLEEP) dn_q = 1'b0;
    else if ((CLK & ~CLKd)) dn_q = 1'b1;
  end
  assign X_f = (~dn_q);
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A0 +=> X) = (0.3326, 0.3326);
    (A1 +=> X) = (0.3325, 0.3325);
    (A2 +=> X) = (0.3326, 0.3326);
    (A3 +=> X) = (0.3325, 0.3325);
    (A4 +=> X) = (0.3326, 0.3326);
    (A5 +=> X) = (0.3325, 0.3325);
    (A6 +=> X) = (0.3326, 0.3326);
    (A7 +=> X) = (0.3330, 0.3330);
    (posedge CLK => (X : CLK)) = (0.5509, 0.5509);
    (SLEEP +=> X) = (0.3329, 0.3329);
    $setup(negedge A0, posedge CLKd, 0.0972);
    $setup(negedge A1, posedge CLKd, 0.0972);
    $setup(negedge A2, posedge CLKd, 0.0972);
    $setup(negedge A3, posedge CLKd, 0.0972);
    $setup(negedge A4, posedge CLKd, 0.0972);
    $setup(negedge A5, posedge CLKd, 0.0972);
    $setup(negedge A6, posedge CLKd, 0.0972);
    $setup(negedge A7, posedge CLKd, 0.0972);
    $setup(negedge SLEEP, posedge CLKd, 0.0972);
    $hold(posedge CLK, posedge CLKd, 0.1646);
  endspecify
endmodule
`endcelldefine

// kompa__ebufn_1: Tristate buffer, Z = TE_B ? z : A: output stacks VGND-TE-~A-Z (nfet 0.9) and VPWR-TE_B-~A-Z (hvt pfet 1.2, L 0.18) with the TE_B inverter on the same islands, then the A inverter (0.65 / 1) after a diffusion break.
`celldefine
module kompa__ebufn_1 (A, TE_B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Z
);
  output Z;
  input A;
  input TE_B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Z_f;
  assign Z_f = (~TE_B) ? A : 1'bz;
`ifdef USE_POWER_PINS
  assign Z = pwrgood ? Z_f : 1'bx;
`else
  assign Z = Z_f;
`endif
  specify
    (A +=> Z) = (0.2168, 0.1782);
    (TE_B => Z) = (0.1994, 0.1492, 0.1371, 0.1994, 0.0869, 0.1492);
  endspecify
endmodule
`endcelldefine

// kompa__edfxtp_1: Rising-edge D flip-flop with data enable (DE = 0 keeps Q): an AOI22 mux of D and the stored bit in front of the dfxtp_1 master.
`celldefine
module kompa__edfxtp_1 (CLK, D, DE,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Q
);
  output Q;
  input CLK;
  input D;
  input DE;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Q_f;
  reg notifier;
  reg iq;
  initial iq = 1'bx;
  always @(posedge CLK) begin
    iq <= (DE ? D : iq);
  end
  always @(notifier) iq <= 1'bx;
  assign Q_f = iq;
`ifdef USE_POWER_PINS
  assign Q = pwrgood ? Q_f : 1'bx;
`else
  assign Q = Q_f;
`endif
  specify
    (posedge CLK => (Q : D)) = (1.2133, 0.8652);
    $setuphold(posedge CLK, D, 0.4000, 0.0000, notifier);
    $setuphold(posedge CLK, DE, 0.4000, 0.0000, notifier);
    $width(posedge CLK, 0.3500, 0, notifier);
    $width(negedge CLK, 0.3500, 0, notifier);
  endspecify
endmodule
`endcelldefine

// kompa__einvp_1: Tristate inverter, Z = TE ? ~A : z: nfet stack VGND-TE-A-Z (0.9), hvt pfet stack VPWR-~TE-A-Z (1.2, L 0.18) and the TE inverter on the same islands.
`celldefine
module kompa__einvp_1 (A, TE,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Z
);
  output Z;
  input A;
  input TE;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Z_f;
  assign Z_f = (TE) ? ~A : 1'bz;
`ifdef USE_POWER_PINS
  assign Z = pwrgood ? Z_f : 1'bx;
`else
  assign Z = Z_f;
`endif
  specify
    (A -=> Z) = (0.1879, 0.0847);
    (TE => Z) = (0.1951, 0.0781, 0.0764, 0.1951, 0.1916, 0.0781);
  endspecify
endmodule
`endcelldefine

// kompa__fa_1: Full adder, the 28-device mirror adder: coutn = ~maj(A, B, CIN) (mirror gate), sumn = ~(A & B & CIN | coutn & (A | B | CIN)) (mirror gate), an inverter on each; one island each, the same device order in both rows.
`celldefine
module kompa__fa_1 (A, B, CIN,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  COUT, SUM
);
  output COUT;
  output SUM;
  input A;
  input B;
  input CIN;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire COUT_f;
  wire SUM_f;
  assign COUT_f = (A & B) | (B & CIN) | (A & CIN);
  assign SUM_f = A ^ B ^ CIN;
`ifdef USE_POWER_PINS
  assign COUT = pwrgood ? COUT_f : 1'bx;
  assign SUM = pwrgood ? SUM_f : 1'bx;
`else
  assign COUT = COUT_f;
  assign SUM = SUM_f;
`endif
  specify
    if (B==1'b0 & CIN==1'b1) (A +=> COUT) = (0.2069, 0.3313);
    if (B==1'b1 & CIN==1'b0) (A +=> COUT) = (0.2205, 0.2974);
    if (A==1'b0 & CIN==1'b1) (B +=> COUT) = (0.2142, 0.3372);
    if (A==1'b1 & CIN==1'b0) (B +=> COUT) = (0.2137, 0.3347);
    if (A==1'b0 & B==1'b1) (CIN +=> COUT) = (0.2106, 0.2861);
    if (A==1'b1 & B==1'b0) (CIN +=> COUT) = (0.2056, 0.3082);
    if (B==1'b0 & CIN==1'b0) (A +=> SUM) = (0.1789, 0.3352);
    if (B==1'b0 & CIN==1'b1) (A -=> SUM) = (0.4621, 0.3359);
    if (B==1'b1 & CIN==1'b0) (A -=> SUM) = (0.4293, 0.3706);
    if (B==1'b1 & CIN==1'b1) (A +=> SUM) = (0.2323, 0.2361);
    if (A==1'b0 & CIN==1'b0) (B +=> SUM) = (0.1866, 0.3594);
    if (A==1'b0 & CIN==1'b1) (B -=> SUM) = (0.4776, 0.3288);
    if (A==1'b1 & CIN==1'b0) (B -=> SUM) = (0.4538, 0.3627);
    if (A==1'b1 & CIN==1'b1) (B +=> SUM) = (0.2283, 0.2662);
    if (A==1'b0 & B==1'b0) (CIN +=> SUM) = (0.2002, 0.3708);
    if (A==1'b0 & B==1'b1) (CIN -=> SUM) = (0.4239, 0.3256);
    if (A==1'b1 & B==1'b0) (CIN -=> SUM) = (0.4282, 0.3375);
    if (A==1'b1 & B==1'b1) (CIN +=> SUM) = (0.2267, 0.2828);
  endspecify
endmodule
`endcelldefine

// kompa__fill1
`celldefine
module kompa__fill1 (
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif
endmodule
`endcelldefine

// kompa__fill2
`celldefine
module kompa__fill2 (
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif
endmodule
`endcelldefine

// kompa__fill4
`celldefine
module kompa__fill4 (
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif
endmodule
`endcelldefine

// kompa__ha_1: Half adder: SUM from the xor2 stages (NOR(A, B) -> n1, SUM = AOI21(n1; A, B), kompa/cells/xor.py), COUT = A & B from a NAND and an inverter.
`celldefine
module kompa__ha_1 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  COUT, SUM
);
  output COUT;
  output SUM;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire COUT_f;
  wire SUM_f;
  assign COUT_f = A & B;
  assign SUM_f = A ^ B;
`ifdef USE_POWER_PINS
  assign COUT = pwrgood ? COUT_f : 1'bx;
  assign SUM = pwrgood ? SUM_f : 1'bx;
`else
  assign COUT = COUT_f;
  assign SUM = SUM_f;
`endif
  specify
    (A +=> COUT) = (0.1572, 0.1726);
    (B +=> COUT) = (0.1568, 0.1560);
    if (B==1'b0) (A +=> SUM) = (0.2432, 0.2718);
    if (B==1'b1) (A -=> SUM) = (0.2257, 0.1152);
    if (A==1'b0) (B +=> SUM) = (0.2479, 0.2556);
    if (A==1'b1) (B -=> SUM) = (0.2059, 0.1175);
  endspecify
endmodule
`endcelldefine

// kompa__inv_1: Inverter, one finger each side.
`celldefine
module kompa__inv_1 (A,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~A;
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.1224, 0.0750);
  endspecify
endmodule
`endcelldefine

// kompa__inv_16: Inverter in tall strips: 8 gate columns, each an nfet 1.1 (L 0.18) in the n half and an hvt pfet 1.8 (L 0.15) in the p half.
`celldefine
module kompa__inv_16 (A,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~A;
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.1217, 0.0788);
  endspecify
endmodule
`endcelldefine

// kompa__inv_2: Inverter in tall strips: 1 gate column, each an nfet 0.95 (L 0.18) in the n half and an hvt pfet 1.7 (L 0.15) in the p half.
`celldefine
module kompa__inv_2 (A,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~A;
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.1272, 0.0870);
  endspecify
endmodule
`endcelldefine

// kompa__inv_4: Inverter in tall strips: 2 gate columns, each an nfet 1 (L 0.18) in the n half and an hvt pfet 1.8 (L 0.15) in the p half. 4 sites: 3 hold one gate column (nfet 2.04, pfet 2.305 at most), 1.47x the kit's delay.
`celldefine
module kompa__inv_4 (A,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~A;
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.1212, 0.0832);
  endspecify
endmodule
`endcelldefine

// kompa__inv_8: Inverter in tall strips: 3 gate columns, each an nfet 1.5 (L 0.18) in the n half and an hvt pfet 2.2 (L 0.15) in the p half.
`celldefine
module kompa__inv_8 (A,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~A;
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.1275, 0.0766);
  endspecify
endmodule
`endcelldefine

// kompa__maj3_1: Majority: the mirror gate n1 = ~(A & B | C & (A | B)) (the same network in both rows) and an output inverter on one island.
`celldefine
module kompa__maj3_1 (A, B, C,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
  input B;
  input C;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = (A & B) | (B & C) | (A & C);
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    if (B==1'b0 & C==1'b1) (A +=> X) = (0.1700, 0.2549);
    if (B==1'b1 & C==1'b0) (A +=> X) = (0.1835, 0.2258);
    if (A==1'b0 & C==1'b1) (B +=> X) = (0.1781, 0.2645);
    if (A==1'b1 & C==1'b0) (B +=> X) = (0.1771, 0.2604);
    if (A==1'b0 & B==1'b1) (C +=> X) = (0.1735, 0.2138);
    if (A==1'b1 & B==1'b0) (C +=> X) = (0.1689, 0.2335);
  endspecify
endmodule
`endcelldefine

// kompa__mux2_1: 2:1 mux: y0 = AOI22(A0, ~S; A1, S), then a 1-finger output inverter that shares a rail contact with the select inverter.
`celldefine
module kompa__mux2_1 (A0, A1, S,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A0;
  input A1;
  input S;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = (A0 & ~S) | (A1 & S);
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    if (A1==1'b0 & S==1'b0) (A0 +=> X) = (0.1849, 0.1976);
    if (A1==1'b1 & S==1'b0) (A0 +=> X) = (0.1960, 0.2533);
    if (A0==1'b0 & S==1'b1) (A1 +=> X) = (0.2132, 0.2304);
    if (A0==1'b1 & S==1'b1) (A1 +=> X) = (0.2190, 0.2913);
    if (A0==1'b0 & A1==1'b1) (S +=> X) = (0.1991, 0.2724);
    if (A0==1'b1 & A1==1'b0) (S -=> X) = (0.2890, 0.2920);
  endspecify
endmodule
`endcelldefine

// kompa__mux2_4: 2:1 mux: y0 = AOI22(A0, ~S; A1, S), then a 3-finger output inverter that shares a rail contact with the select inverter.
`celldefine
module kompa__mux2_4 (A0, A1, S,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A0;
  input A1;
  input S;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = (A0 & ~S) | (A1 & S);
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    if (A1==1'b0 & S==1'b0) (A0 +=> X) = (0.2371, 0.2799);
    if (A1==1'b1 & S==1'b0) (A0 +=> X) = (0.2472, 0.3634);
    if (A0==1'b0 & S==1'b1) (A1 +=> X) = (0.2643, 0.3139);
    if (A0==1'b1 & S==1'b1) (A1 +=> X) = (0.2684, 0.3995);
    if (A0==1'b0 & A1==1'b1) (S +=> X) = (0.2489, 0.3778);
    if (A0==1'b1 & A1==1'b0) (S -=> X) = (0.3250, 0.3909);
  endspecify
endmodule
`endcelldefine

// kompa__mux2i_1: Inverting 2:1 mux: a select inverter and an AOI22 Y = ~(A0 & ~S | A1 & S), a diffusion break between them.
`celldefine
module kompa__mux2i_1 (A0, A1, S,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A0;
  input A1;
  input S;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~((A0 & ~S) | (A1 & S));
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    if (A1==1'b0 & S==1'b0) (A0 -=> Y) = (0.1504, 0.0972);
    if (A1==1'b1 & S==1'b0) (A0 -=> Y) = (0.2027, 0.0982);
    if (A0==1'b0 & S==1'b1) (A1 -=> Y) = (0.1789, 0.1223);
    if (A0==1'b1 & S==1'b1) (A1 -=> Y) = (0.2365, 0.1126);
    if (A0==1'b0 & A1==1'b1) (S -=> Y) = (0.2156, 0.1061);
    if (A0==1'b1 & A1==1'b0) (S +=> Y) = (0.2361, 0.1945);
  endspecify
endmodule
`endcelldefine

// kompa__mux4_1: 4:1 mux: select inverters, two AOI22 on S0 (inverted first-level outputs y01, y23), and X = AOI22(y01, ~S1; y23, S1), which undoes the inversion; one island per stage.
`celldefine
module kompa__mux4_1 (A0, A1, A2, A3, S0, S1,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A0;
  input A1;
  input A2;
  input A3;
  input S0;
  input S1;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = (~S1 & ((A0 & ~S0) | (A1 & S0))) | (S1 & ((A2 & ~S0) | (A3 & S0)));
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    if (A1==1'b0 & A2==1'b0 & A3==1'b0 & S0==1'b0 & S1==1'b0) (A0 +=> X) = (0.2646, 0.2298);
    if (A1==1'b0 & A2==1'b0 & A3==1'b1 & S0==1'b0 & S1==1'b0) (A0 +=> X) = (0.2645, 0.2297);
    if (A1==1'b0 & A2==1'b1 & A3==1'b0 & S0==1'b0 & S1==1'b0) (A0 +=> X) = (0.2124, 0.2289);
    if (A1==1'b0 & A2==1'b1 & A3==1'b1 & S0==1'b0 & S1==1'b0) (A0 +=> X) = (0.2123, 0.2289);
    if (A1==1'b1 & A2==1'b0 & A3==1'b0 & S0==1'b0 & S1==1'b0) (A0 +=> X) = (0.2753, 0.2893);
    if (A1==1'b1 & A2==1'b0 & A3==1'b1 & S0==1'b0 & S1==1'b0) (A0 +=> X) = (0.2752, 0.2893);
    if (A1==1'b1 & A2==1'b1 & A3==1'b0 & S0==1'b0 & S1==1'b0) (A0 +=> X) = (0.2233, 0.2883);
    if (A1==1'b1 & A2==1'b1 & A3==1'b1 & S0==1'b0 & S1==1'b0) (A0 +=> X) = (0.2233, 0.2883);
    if (A0==1'b0 & A2==1'b0 & A3==1'b0 & S0==1'b1 & S1==1'b0) (A1 +=> X) = (0.2917, 0.2642);
    if (A0==1'b0 & A2==1'b0 & A3==1'b1 & S0==1'b1 & S1==1'b0) (A1 +=> X) = (0.2395, 0.2632);
    if (A0==1'b0 & A2==1'b1 & A3==1'b0 & S0==1'b1 & S1==1'b0) (A1 +=> X) = (0.2915, 0.2642);
    if (A0==1'b0 & A2==1'b1 & A3==1'b1 & S0==1'b1 & S1==1'b0) (A1 +=> X) = (0.2395, 0.2632);
    if (A0==1'b1 & A2==1'b0 & A3==1'b0 & S0==1'b1 & S1==1'b0) (A1 +=> X) = (0.2945, 0.3222);
    if (A0==1'b1 & A2==1'b0 & A3==1'b1 & S0==1'b1 & S1==1'b0) (A1 +=> X) = (0.2426, 0.3211);
    if (A0==1'b1 & A2==1'b1 & A3==1'b0 & S0==1'b1 & S1==1'b0) (A1 +=> X) = (0.2943, 0.3222);
    if (A0==1'b1 & A2==1'b1 & A3==1'b1 & S0==1'b1 & S1==1'b0) (A1 +=> X) = (0.2426, 0.3211);
    if (A0==1'b0 & A1==1'b0 & A3==1'b0 & S0==1'b0 & S1==1'b1) (A2 +=> X) = (0.2999, 0.2420);
    if (A0==1'b0 & A1==1'b0 & A3==1'b1 & S0==1'b0 & S1==1'b1) (A2 +=> X) = (0.3102, 0.3024);
    if (A0==1'b0 & A1==1'b1 & A3==1'b0 & S0==1'b0 & S1==1'b1) (A2 +=> X) = (0.2998, 0.2419);
    if (A0==1'b0 & A1==1'b1 & A3==1'b1 & S0==1'b0 & S1==1'b1) (A2 +=> X) = (0.3101, 0.3023);
    if (A0==1'b1 & A1==1'b0 & A3==1'b0 & S0==1'b0 & S1==1'b1) (A2 +=> X) = (0.2453, 0.2529);
    if (A0==1'b1 & A1==1'b0 & A3==1'b1 & S0==1'b0 & S1==1'b1) (A2 +=> X) = (0.2559, 0.3141);
    if (A0==1'b1 & A1==1'b1 & A3==1'b0 & S0==1'b0 & S1==1'b1) (A2 +=> X) = (0.2452, 0.2529);
    if (A0==1'b1 & A1==1'b1 & A3==1'b1 & S0==1'b0 & S1==1'b1) (A2 +=> X) = (0.2558, 0.3141);
    if (A0==1'b0 & A1==1'b0 & A2==1'b0 & S0==1'b1 & S1==1'b1) (A3 +=> X) = (0.3274, 0.2783);
    if (A0==1'b0 & A1==1'b0 & A2==1'b1 & S0==1'b1 & S1==1'b1) (A3 +=> X) = (0.3302, 0.3360);
    if (A0==1'b0 & A1==1'b1 & A2==1'b0 & S0==1'b1 & S1==1'b1) (A3 +=> X) = (0.2729, 0.2898);
    if (A0==1'b0 & A1==1'b1 & A2==1'b1 & S0==1'b1 & S1==1'b1) (A3 +=> X) = (0.2755, 0.3476);
    if (A0==1'b1 & A1==1'b0 & A2==1'b0 & S0==1'b1 & S1==1'b1) (A3 +=> X) = (0.3271, 0.2782);
    if (A0==1'b1 & A1==1'b0 & A2==1'b1 & S0==1'b1 & S1==1'b1) (A3 +=> X) = (0.3299, 0.3360);
    if (A0==1'b1 & A1==1'b1 & A2==1'b0 & S0==1'b1 & S1==1'b1) (A3 +=> X) = (0.2729, 0.2898);
    if (A0==1'b1 & A1==1'b1 & A2==1'b1 & S0==1'b1 & S1==1'b1) (A3 +=> X) = (0.2755, 0.3475);
    if (A0==1'b0 & A1==1'b0 & A2==1'b0 & A3==1'b1 & S1==1'b1) (S0 +=> X) = (0.3128, 0.3141);
    if (A0==1'b0 & A1==1'b0 & A2==1'b1 & A3==1'b0 & S1==1'b1) (S0 -=> X) = (0.4446, 0.3678);
    if (A0==1'b0 & A1==1'b1 & A2==1'b0 & A3==1'b0 & S1==1'b0) (S0 +=> X) = (0.2767, 0.2999);
    if (A0==1'b0 & A1==1'b1 & A2==1'b0 & A3==1'b1 & S1==1'b0) (S0 +=> X) = (0.2339, 0.2905);
    if (A0==1'b0 & A1==1'b1 & A2==1'b0 & A3==1'b1 & S1==1'b1) (S0 +=> X) = (0.2676, 0.3114);
    if (A0==1'b0 & A1==1'b1 & A2==1'b1 & A3==1'b0 & S1==1'b0) (S0 +=> X) = (0.2252, 0.3033);
    if (A0==1'b0 & A1==1'b1 & A2==1'b1 & A3==1'b0 & S1==1'b1) (S0 -=> X) = (0.3955, 0.3761);
    if (A0==1'b0 & A1==1'b1 & A2==1'b1 & A3==1'b1 & S1==1'b0) (S0 +=> X) = (0.2237, 0.2985);
    if (A0==1'b1 & A1==1'b0 & A2==1'b0 & A3==1'b0 & S1==1'b0) (S0 -=> X) = (0.4165, 0.3545);
    if (A0==1'b1 & A1==1'b0 & A2==1'b0 & A3==1'b1 & S1==1'b0) (S0 -=> X) = (0.3783, 0.3544);
    if (A0==1'b1 & A1==1'b0 & A2==1'b0 & A3==1'b1 & S1==1'b1) (S0 +=> X) = (0.2767, 0.3146);
    if (A0==1'b1 & A1==1'b0 & A2==1'b1 & A3==1'b0 & S1==1'b0) (S0 -=> X) = (0.3760, 0.3464);
    if (A0==1'b1 & A1==1'b0 & A2==1'b1 & A3==1'b0 & S1==1'b1) (S0 -=> X) = (0.4023, 0.3654);
    if (A0==1'b1 & A1==1'b0 & A2==1'b1 & A3==1'b1 & S1==1'b0) (S0 -=> X) = (0.3520, 0.3510);
    if (A0==1'b1 & A1==1'b1 & A2==1'b0 & A3==1'b1 & S1==1'b1) (S0 +=> X) = (0.2587, 0.3252);
    if (A0==1'b1 & A1==1'b1 & A2==1'b1 & A3==1'b0 & S1==1'b1) (S0 -=> X) = (0.3776, 0.3761);
    if (A0==1'b0 & A1==1'b0 & A2==1'b0 & A3==1'b1 & S0==1'b1) (S1 +=> X) = (0.2264, 0.1925);
    if (A0==1'b0 & A1==1'b0 & A2==1'b1 & A3==1'b0 & S0==1'b0) (S1 +=> X) = (0.2264, 0.1929);
    if (A0==1'b0 & A1==1'b0 & A2==1'b1 & A3==1'b1 & S0==1'b0) (S1 +=> X) = (0.2263, 0.1928);
    if (A0==1'b0 & A1==1'b0 & A2==1'b1 & A3==1'b1 & S0==1'b1) (S1 +=> X) = (0.2264, 0.1925);
    if (A0==1'b0 & A1==1'b1 & A2==1'b0 & A3==1'b0 & S0==1'b1) (S1 -=> X) = (0.2178, 0.1067);
    if (A0==1'b0 & A1==1'b1 & A2==1'b1 & A3==1'b0 & S0==1'b0) (S1 +=> X) = (0.2262, 0.1931);
    if (A0==1'b0 & A1==1'b1 & A2==1'b1 & A3==1'b0 & S0==1'b1) (S1 -=> X) = (0.2177, 0.1072);
    if (A0==1'b0 & A1==1'b1 & A2==1'b1 & A3==1'b1 & S0==1'b0) (S1 +=> X) = (0.2262, 0.1931);
    if (A0==1'b1 & A1==1'b0 & A2==1'b0 & A3==1'b0 & S0==1'b0) (S1 -=> X) = (0.2178, 0.1069);
    if (A0==1'b1 & A1==1'b0 & A2==1'b0 & A3==1'b1 & S0==1'b0) (S1 -=> X) = (0.2177, 0.1072);
    if (A0==1'b1 & A1==1'b0 & A2==1'b0 & A3==1'b1 & S0==1'b1) (S1 +=> X) = (0.2262, 0.1931);
    if (A0==1'b1 & A1==1'b0 & A2==1'b1 & A3==1'b1 & S0==1'b1) (S1 +=> X) = (0.2262, 0.1931);
    if (A0==1'b1 & A1==1'b1 & A2==1'b0 & A3==1'b0 & S0==1'b0) (S1 -=> X) = (0.2179, 0.1069);
    if (A0==1'b1 & A1==1'b1 & A2==1'b0 & A3==1'b0 & S0==1'b1) (S1 -=> X) = (0.2180, 0.1067);
    if (A0==1'b1 & A1==1'b1 & A2==1'b0 & A3==1'b1 & S0==1'b0) (S1 -=> X) = (0.2177, 0.1072);
    if (A0==1'b1 & A1==1'b1 & A2==1'b1 & A3==1'b0 & S0==1'b1) (S1 -=> X) = (0.2177, 0.1072);
  endspecify
endmodule
`endcelldefine

// kompa__nand2_1: 2-input NAND: nfet stack 1, parallel hvt pfets 1.29 at L 0.18.
`celldefine
module kompa__nand2_1 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~(A & B);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.1385, 0.0808);
    (B -=> Y) = (0.1245, 0.0821);
  endspecify
endmodule
`endcelldefine

// kompa__nand2_2: 2-input NAND, 2 fingers: nfet stack 1, parallel hvt pfets 1.29 at L 0.18.
`celldefine
module kompa__nand2_2 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~(A & B);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.1403, 0.0821);
    (B -=> Y) = (0.1264, 0.0837);
  endspecify
endmodule
`endcelldefine

// kompa__nand2_4: 2-input NAND, 4 fingers, in two device rows per polarity (the fold search's winner): nfet series pairs 0.42 (outer row, three) and 0.68 (inner row, one), parallel hvt pfets 0.975 (outer row, six) and 0.69 (inner row, two), all at L 0.18; B next to Y in every series pair.
`celldefine
module kompa__nand2_4 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~(A & B);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.1521, 0.1191);
    (B -=> Y) = (0.1427, 0.1207);
  endspecify
endmodule
`endcelldefine

// kompa__nand3_1: 3-input NAND: nfet stack 1.2, parallel hvt pfets 1.29 at L 0.18.
`celldefine
module kompa__nand3_1 (A, B, C,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
  input B;
  input C;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~(A & B & C);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.1639, 0.0962);
    (B -=> Y) = (0.1497, 0.0958);
    (C -=> Y) = (0.1323, 0.0909);
  endspecify
endmodule
`endcelldefine

// kompa__nand4_1: 4-input NAND: nfet stack 1.2, parallel hvt pfets 1.29 at L 0.18.
`celldefine
module kompa__nand4_1 (A, B, C, D,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
  input B;
  input C;
  input D;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~(A & B & C & D);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.1791, 0.1223);
    (B -=> Y) = (0.1670, 0.1198);
    (C -=> Y) = (0.1524, 0.1136);
    (D -=> Y) = (0.1348, 0.1031);
  endspecify
endmodule
`endcelldefine

// kompa__nor2_1: 2-input NOR: parallel nfets 0.84, hvt pfet stack 1.65 at L 0.18.
`celldefine
module kompa__nor2_1 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~(A | B);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.1748, 0.0817);
    (B -=> Y) = (0.1609, 0.0731);
  endspecify
endmodule
`endcelldefine

// kompa__nor2_2: 2-input NOR, 2 fingers: parallel nfets 0.84, hvt pfet stack 1.65 at L 0.18.
`celldefine
module kompa__nor2_2 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~(A | B);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.1772, 0.0825);
    (B -=> Y) = (0.1644, 0.0743);
  endspecify
endmodule
`endcelldefine

// kompa__nor2_4: 2-input NOR, 4 fingers: parallel nfets 0.84, hvt pfet stack 1.65 at L 0.18.
`celldefine
module kompa__nor2_4 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~(A | B);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.1737, 0.0813);
    (B -=> Y) = (0.1603, 0.0727);
  endspecify
endmodule
`endcelldefine

// kompa__nor3_1: 3-input NOR: parallel nfets 0.84, hvt pfet stack 1.85 at L 0.18.
`celldefine
module kompa__nor3_1 (A, B, C,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
  input B;
  input C;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~(A | B | C);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.2493, 0.0906);
    (B -=> Y) = (0.2384, 0.0873);
    (C -=> Y) = (0.2033, 0.0776);
  endspecify
endmodule
`endcelldefine

// kompa__nor4_1: 4-input NOR: parallel nfets 0.84, hvt pfet stack 1.85 at L 0.18.
`celldefine
module kompa__nor4_1 (A, B, C, D,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
  input B;
  input C;
  input D;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~(A | B | C | D);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A -=> Y) = (0.3443, 0.0932);
    (B -=> Y) = (0.3354, 0.0930);
    (C -=> Y) = (0.3055, 0.0892);
    (D -=> Y) = (0.2480, 0.0794);
  endspecify
endmodule
`endcelldefine

// kompa__o211ai_1: OR-AND-invert: Y = ~((A1 | A2) & B1 & C1), one island per row, each input's n and p gates in one column.
`celldefine
module kompa__o211ai_1 (A1, A2, B1, C1,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A1;
  input A2;
  input B1;
  input C1;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~((A1 | A2) & B1 & C1);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A1 -=> Y) = (0.2611, 0.1066);
    (A2 -=> Y) = (0.2753, 0.1168);
    if (A1==1'b0 & A2==1'b1 & C1==1'b1) (B1 -=> Y) = (0.1395, 0.1115);
    if (A1==1'b1 & A2==1'b0 & C1==1'b1) (B1 -=> Y) = (0.1394, 0.0989);
    if (A1==1'b1 & A2==1'b1 & C1==1'b1) (B1 -=> Y) = (0.1389, 0.0895);
    if (A1==1'b0 & A2==1'b1 & B1==1'b1) (C1 -=> Y) = (0.1248, 0.1061);
    if (A1==1'b1 & A2==1'b0 & B1==1'b1) (C1 -=> Y) = (0.1246, 0.0939);
    if (A1==1'b1 & A2==1'b1 & B1==1'b1) (C1 -=> Y) = (0.1243, 0.0875);
  endspecify
endmodule
`endcelldefine

// kompa__o21a_1: OR-AND: the inverting gate (n1 = ~((A1 | A2) & B1)), a diffusion break, an output inverter (nfet 0.84 / hvt pfet 1.29 at L 0.18); sizes of the first stage: kompa/cells/_rowkit.py.
`celldefine
module kompa__o21a_1 (A1, A2, B1,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A1;
  input A2;
  input B1;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = (A1 | A2) & B1;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A1 +=> X) = (0.1700, 0.2370);
    (A2 +=> X) = (0.1828, 0.2518);
    if (A1==1'b0 & A2==1'b1) (B1 +=> X) = (0.1799, 0.1558);
    if (A1==1'b1 & A2==1'b0) (B1 +=> X) = (0.1649, 0.1507);
    if (A1==1'b1 & A2==1'b1) (B1 +=> X) = (0.1521, 0.1504);
  endspecify
endmodule
`endcelldefine

// kompa__o21ai_1: OR-AND-invert: Y = ~((A1 | A2) & B1), one island per row, each input's n and p gates in one column.
`celldefine
module kompa__o21ai_1 (A1, A2, B1,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A1;
  input A2;
  input B1;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~((A1 | A2) & B1);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A1 -=> Y) = (0.2008, 0.0963);
    (A2 -=> Y) = (0.2154, 0.1072);
    if (A1==1'b0 & A2==1'b1) (B1 -=> Y) = (0.1167, 0.1047);
    if (A1==1'b1 & A2==1'b0) (B1 -=> Y) = (0.1165, 0.0919);
    if (A1==1'b1 & A2==1'b1) (B1 -=> Y) = (0.1162, 0.0827);
  endspecify
endmodule
`endcelldefine

// kompa__o21ai_2: OR-AND-invert: Y = ~((A1 | A2) & B1), one island per row, each input's n and p gates in one column.
`celldefine
module kompa__o21ai_2 (A1, A2, B1,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A1;
  input A2;
  input B1;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~((A1 | A2) & B1);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    (A1 -=> Y) = (0.1956, 0.0941);
    (A2 -=> Y) = (0.2082, 0.1044);
    if (A1==1'b0 & A2==1'b1) (B1 -=> Y) = (0.1134, 0.1018);
    if (A1==1'b1 & A2==1'b0) (B1 -=> Y) = (0.1133, 0.0886);
    if (A1==1'b1 & A2==1'b1) (B1 -=> Y) = (0.1130, 0.0797);
  endspecify
endmodule
`endcelldefine

// kompa__o22a_1: OR-AND: the inverting gate (n1 = ~((A1 | A2) & (B1 | B2))), a diffusion break, an output inverter (nfet 0.84 / hvt pfet 1.29 at L 0.18); sizes of the first stage: kompa/cells/_rowkit.py.
`celldefine
module kompa__o22a_1 (A1, A2, B1, B2,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A1;
  input A2;
  input B1;
  input B2;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = (A1 | A2) & (B1 | B2);
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    if (A2==1'b0 & B1==1'b0 & B2==1'b1) (A1 +=> X) = (0.1843, 0.2136);
    if (A2==1'b0 & B1==1'b1 & B2==1'b0) (A1 +=> X) = (0.1691, 0.2078);
    if (A2==1'b0 & B1==1'b1 & B2==1'b1) (A1 +=> X) = (0.1558, 0.2072);
    if (A1==1'b0 & B1==1'b0 & B2==1'b1) (A2 +=> X) = (0.1983, 0.2340);
    if (A1==1'b0 & B1==1'b1 & B2==1'b0) (A2 +=> X) = (0.1843, 0.2281);
    if (A1==1'b0 & B1==1'b1 & B2==1'b1) (A2 +=> X) = (0.1682, 0.2275);
    if (A1==1'b0 & A2==1'b1 & B2==1'b0) (B1 +=> X) = (0.1901, 0.2513);
    if (A1==1'b1 & A2==1'b0 & B2==1'b0) (B1 +=> X) = (0.1741, 0.2465);
    if (A1==1'b1 & A2==1'b1 & B2==1'b0) (B1 +=> X) = (0.1680, 0.2612);
    if (A1==1'b0 & A2==1'b1 & B1==1'b0) (B2 +=> X) = (0.2024, 0.2660);
    if (A1==1'b1 & A2==1'b0 & B1==1'b0) (B2 +=> X) = (0.1870, 0.2612);
    if (A1==1'b1 & A2==1'b1 & B1==1'b0) (B2 +=> X) = (0.1778, 0.2759);
  endspecify
endmodule
`endcelldefine

// kompa__o22ai_1: OR-AND-invert: Y = ~((A1 | A2) & (B1 | B2)), one island per row, each input's n and p gates in one column.
`celldefine
module kompa__o22ai_1 (A1, A2, B1, B2,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~((A1 | A2) & (B1 | B2));
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    if (A2==1'b0 & B1==1'b0 & B2==1'b1) (A1 -=> Y) = (0.1741, 0.1076);
    if (A2==1'b0 & B1==1'b1 & B2==1'b0) (A1 -=> Y) = (0.1738, 0.0949);
    if (A2==1'b0 & B1==1'b1 & B2==1'b1) (A1 -=> Y) = (0.1730, 0.0855);
    if (A1==1'b0 & B1==1'b0 & B2==1'b1) (A2 -=> Y) = (0.1937, 0.1193);
    if (A1==1'b0 & B1==1'b1 & B2==1'b0) (A2 -=> Y) = (0.1934, 0.1069);
    if (A1==1'b0 & B1==1'b1 & B2==1'b1) (A2 -=> Y) = (0.1928, 0.0957);
    if (A1==1'b0 & A2==1'b1 & B2==1'b0) (B1 -=> Y) = (0.2098, 0.1130);
    if (A1==1'b1 & A2==1'b0 & B2==1'b0) (B1 -=> Y) = (0.2098, 0.0992);
    if (A1==1'b1 & A2==1'b1 & B2==1'b0) (B1 -=> Y) = (0.2236, 0.0924);
    if (A1==1'b0 & A2==1'b1 & B1==1'b0) (B2 -=> Y) = (0.2239, 0.1235);
    if (A1==1'b1 & A2==1'b0 & B1==1'b0) (B2 -=> Y) = (0.2239, 0.1098);
    if (A1==1'b1 & A2==1'b1 & B1==1'b0) (B2 -=> Y) = (0.2378, 0.1006);
  endspecify
endmodule
`endcelldefine

// kompa__o2bb2ai_1: Y = ~((~A1_N | ~A2_N) & (B1 | B2)): n1 = NAND(A1_N, A2_N), then Y = OAI21(B1, B2; n1); a diffusion break between the two stages.
`celldefine
module kompa__o2bb2ai_1 (A1_N, A2_N, B1, B2,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A1_N;
  input A2_N;
  input B1;
  input B2;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~((~A1_N | ~A2_N) & (B1 | B2));
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    if (A2_N==1'b1 & B1==1'b0 & B2==1'b1) (A1_N +=> Y) = (0.1534, 0.2140);
    if (A2_N==1'b1 & B1==1'b1 & B2==1'b0) (A1_N +=> Y) = (0.1530, 0.2009);
    if (A2_N==1'b1 & B1==1'b1 & B2==1'b1) (A1_N +=> Y) = (0.1525, 0.1919);
    if (A1_N==1'b1 & B1==1'b0 & B2==1'b1) (A2_N +=> Y) = (0.1537, 0.1983);
    if (A1_N==1'b1 & B1==1'b1 & B2==1'b0) (A2_N +=> Y) = (0.1534, 0.1854);
    if (A1_N==1'b1 & B1==1'b1 & B2==1'b1) (A2_N +=> Y) = (0.1529, 0.1763);
    if (A1_N==1'b0 & A2_N==1'b0 & B2==1'b0) (B1 -=> Y) = (0.2013, 0.0974);
    if (A1_N==1'b0 & A2_N==1'b1 & B2==1'b0) (B1 -=> Y) = (0.2011, 0.0982);
    if (A1_N==1'b1 & A2_N==1'b0 & B2==1'b0) (B1 -=> Y) = (0.2011, 0.0982);
    if (A1_N==1'b0 & A2_N==1'b0 & B1==1'b0) (B2 -=> Y) = (0.2157, 0.1082);
    if (A1_N==1'b0 & A2_N==1'b1 & B1==1'b0) (B2 -=> Y) = (0.2154, 0.1091);
    if (A1_N==1'b1 & A2_N==1'b0 & B1==1'b0) (B2 -=> Y) = (0.2154, 0.1091);
  endspecify
endmodule
`endcelldefine

// kompa__or2_1: 2-input OR: NOR (nfets 0.84, hvt pfet stack 1.65 at L 0.18) and a 1-finger output inverter on the same island.
`celldefine
module kompa__or2_1 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A | B;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1402, 0.2171);
    (B +=> X) = (0.1297, 0.2010);
  endspecify
endmodule
`endcelldefine

// kompa__or2_2: 2-input OR: NOR (nfets 0.84, hvt pfet stack 1.65 at L 0.18) and a 2-finger output inverter on the same island.
`celldefine
module kompa__or2_2 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A | B;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1553, 0.2668);
    (B +=> X) = (0.1465, 0.2508);
  endspecify
endmodule
`endcelldefine

// kompa__or3_1: 3-input OR: NOR (nfets 0.84, hvt pfet stack 1.85 at L 0.18) and a 1-finger output inverter on the same island.
`celldefine
module kompa__or3_1 (A, B, C,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
  input B;
  input C;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A | B | C;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1506, 0.3034);
    (B +=> X) = (0.1446, 0.2907);
    (C +=> X) = (0.1338, 0.2539);
  endspecify
endmodule
`endcelldefine

// kompa__or4_1: 4-input OR: NOR (nfets 0.84, hvt pfet stack 1.85 at L 0.18) and a 1-finger output inverter on the same island.
`celldefine
module kompa__or4_1 (A, B, C, D,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
  input B;
  input C;
  input D;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A | B | C | D;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    (A +=> X) = (0.1565, 0.4040);
    (B +=> X) = (0.1538, 0.3913);
    (C +=> X) = (0.1478, 0.3606);
    (D +=> X) = (0.1372, 0.3024);
  endspecify
endmodule
`endcelldefine

// kompa__par4_1: X = A ^ B ^ C ^ D (even parity bit) as a balanced tree in one cell: P = ~(A^B) and R = ~(C^D) from NAND + OAI21 stages, X = P ^ R from a NOR + AOI21 stage (xnor ^ xnor = xor, so no inverter is needed), the kit's own answer (three hd xor2_1) in gate levels. Each stage is the two-row xnor2_1 / xor2_1 placement (5 sites), the three side by side with a diffusion break: 15 sites against 27 in one row.
`celldefine
module kompa__par4_1 (A, B, C, D,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
  input B;
  input C;
  input D;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A ^ B ^ C ^ D;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    if (B==1'b0 & C==1'b0 & D==1'b0) (A +=> X) = (0.2867, 0.4182);
    if (B==1'b0 & C==1'b0 & D==1'b1) (A -=> X) = (0.5130, 0.4362);
    if (B==1'b0 & C==1'b1 & D==1'b0) (A -=> X) = (0.5130, 0.4362);
    if (B==1'b0 & C==1'b1 & D==1'b1) (A +=> X) = (0.2866, 0.4184);
    if (B==1'b1 & C==1'b0 & D==1'b0) (A -=> X) = (0.4866, 0.3415);
    if (B==1'b1 & C==1'b0 & D==1'b1) (A +=> X) = (0.4438, 0.6381);
    if (B==1'b1 & C==1'b1 & D==1'b0) (A +=> X) = (0.4438, 0.6381);
    if (B==1'b1 & C==1'b1 & D==1'b1) (A -=> X) = (0.4867, 0.3418);
    if (A==1'b0 & C==1'b0 & D==1'b0) (B +=> X) = (0.2948, 0.4320);
    if (A==1'b0 & C==1'b0 & D==1'b1) (B -=> X) = (0.5270, 0.4442);
    if (A==1'b0 & C==1'b1 & D==1'b0) (B -=> X) = (0.5270, 0.4442);
    if (A==1'b0 & C==1'b1 & D==1'b1) (B +=> X) = (0.2948, 0.4321);
    if (A==1'b1 & C==1'b0 & D==1'b0) (B -=> X) = (0.4542, 0.3440);
    if (A==1'b1 & C==1'b0 & D==1'b1) (B +=> X) = (0.4463, 0.6054);
    if (A==1'b1 & C==1'b1 & D==1'b0) (B +=> X) = (0.4463, 0.6054);
    if (A==1'b1 & C==1'b1 & D==1'b1) (B -=> X) = (0.4542, 0.3443);
    if (A==1'b0 & B==1'b0 & D==1'b0) (C +=> X) = (0.2937, 0.3876);
    if (A==1'b0 & B==1'b0 & D==1'b1) (C -=> X) = (0.4980, 0.3332);
    if (A==1'b0 & B==1'b1 & D==1'b0) (C -=> X) = (0.4852, 0.4208);
    if (A==1'b0 & B==1'b1 & D==1'b1) (C +=> X) = (0.4247, 0.6311);
    if (A==1'b1 & B==1'b0 & D==1'b0) (C -=> X) = (0.4852, 0.4208);
    if (A==1'b1 & B==1'b0 & D==1'b1) (C +=> X) = (0.4247, 0.6311);
    if (A==1'b1 & B==1'b1 & D==1'b0) (C +=> X) = (0.2938, 0.3872);
    if (A==1'b1 & B==1'b1 & D==1'b1) (C -=> X) = (0.4980, 0.3324);
    if (A==1'b0 & B==1'b0 & C==1'b0) (D +=> X) = (0.3020, 0.4013);
    if (A==1'b0 & B==1'b0 & C==1'b1) (D -=> X) = (0.4650, 0.3358);
    if (A==1'b0 & B==1'b1 & C==1'b0) (D -=> X) = (0.4990, 0.4287);
    if (A==1'b0 & B==1'b1 & C==1'b1) (D +=> X) = (0.4274, 0.5984);
    if (A==1'b1 & B==1'b0 & C==1'b0) (D -=> X) = (0.4990, 0.4287);
    if (A==1'b1 & B==1'b0 & C==1'b1) (D +=> X) = (0.4274, 0.5984);
    if (A==1'b1 & B==1'b1 & C==1'b0) (D +=> X) = (0.3021, 0.4008);
    if (A==1'b1 & B==1'b1 & C==1'b1) (D -=> X) = (0.4651, 0.3350);
  endspecify
endmodule
`endcelldefine

// kompa__tap: Well tap: n-well to VPWR, substrate to VGND.
`celldefine
module kompa__tap (
`ifdef USE_POWER_PINS
  VGND, VPWR
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
`endif
endmodule
`endcelldefine

// kompa__tiehi: Tie-high: the output is a pfet drain; no gate sees a rail directly.
`celldefine
module kompa__tiehi (
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  HI
);
  output HI;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire HI_f;
  assign HI_f = 1'b1;
`ifdef USE_POWER_PINS
  assign HI = pwrgood ? HI_f : 1'bx;
`else
  assign HI = HI_f;
`endif
endmodule
`endcelldefine

// kompa__tielo: Tie-low: the output is an nfet drain; no gate sees a rail directly.
`celldefine
module kompa__tielo (
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  LO
);
  output LO;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire LO_f;
  assign LO_f = 1'b0;
`ifdef USE_POWER_PINS
  assign LO = pwrgood ? LO_f : 1'bx;
`else
  assign LO = LO_f;
`endif
endmodule
`endcelldefine

// kompa__xnor2_1: Y = ~(A ^ B) as NAND(A,B) -> n2, Y = OAI21(n2; A, B), the dual of xor2, in two rows per polarity: gate columns A, B, n2; the OAI series pull-up (the output rise, the worst arc) and n2's pull-up in the wide inner p strip (1.03 at L 0.16), the NAND pull-ups in the narrow outer one (0.5 at L 0.19), the OAI pull-down in the wide inner n strip (0.9), the NAND stack in the outer (0.55). The NAND pull-ups are parallel and both off when A = B = 1, and a 0.5 um hvt pfet leaks 1.6 pA whatever its length (1.03 um at L 0.18: 0.36 pA): the cell leaks 0.83x the kit (the one-row cell 0.24x). With a second n2 pull-up in the outer strip it was 1.20x for no delay; with the OAI series pull-up in the outer strip and the NAND in the inner one 0.40x, but 2.2x the kit's delay. 5 sites against 9 in one row.
`celldefine
module kompa__xnor2_1 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~(A ^ B);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    if (B==1'b0) (A -=> Y) = (0.2480, 0.0928);
    if (B==1'b1) (A +=> Y) = (0.1879, 0.2784);
    if (A==1'b0) (B -=> Y) = (0.2608, 0.0996);
    if (A==1'b1) (B +=> Y) = (0.1904, 0.2483);
  endspecify
endmodule
`endcelldefine

// kompa__xnor2_2: Y = ~(A ^ B) as NAND(A,B) -> n2, Y = OAI21(n2; A, B), the dual of xor2, in two rows per polarity: gate columns A, B, n2; the OAI series pull-up (the output rise, the worst arc) and n2's pull-up in the wide inner p strip (1.03 at L 0.16), the NAND pull-ups in the narrow outer one (0.5 at L 0.19), the OAI pull-down in the wide inner n strip (0.9), the NAND stack in the outer (0.55). The NAND pull-ups are parallel and both off when A = B = 1, and a 0.5 um hvt pfet leaks 1.6 pA whatever its length (1.03 um at L 0.18: 0.36 pA): the cell leaks 0.83x the kit (the one-row cell 0.24x). With a second n2 pull-up in the outer strip it was 1.20x for no delay; with the OAI series pull-up in the outer strip and the NAND in the inner one 0.40x, but 2.2x the kit's delay. 8 sites against 12 in one row. Drive 2: columns n2 A B B A n2, every device twice; the inner pull-ups at L 0.15 (with the second n2 pull-ups: L 0.16 1.29x the kit's delay, 1.20x its leakage; L 0.15 1.23x / 1.36x; without them, L 0.15: 1.18x / 0.99x).
`celldefine
module kompa__xnor2_2 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~(A ^ B);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    if (B==1'b0) (A -=> Y) = (0.2276, 0.0889);
    if (B==1'b1) (A +=> Y) = (0.1741, 0.2628);
    if (A==1'b0) (B -=> Y) = (0.2409, 0.0965);
    if (A==1'b1) (B +=> Y) = (0.1743, 0.2291);
  endspecify
endmodule
`endcelldefine

// kompa__xnor3_1: Y = ~(A ^ B ^ C) with transmission-gate muxes: A buffered twice (An, Ab), B and C inverted, a B-mux gives P = A^B and Q = ~(A^B), a C-mux picks one, an output inverter drives. Chosen by measurement (schematic level, 20 fF / 50 ps): two cascaded NOR + AOI21 xor2 stages 554 ps / 17.7 fJ / 1.05 pW, an xor2 stage + inverter + C-mux 570-625 ps (extracted), the mux tree 347 ps / 22 fJ / 3.4 pW: only the muxes come near the kit's delay. Sizes (issue 14, extracted, 20 fF / 50 ps): the A inverters and the output inverter drive the slow arcs (A -> An -> Ab -> two muxes -> out): nfets 0.84 and pfets 1.85 at L 0.15 there, mux nfets 0.65 and pfets 1.29 at L 0.18, took the delay from 537 ps to 440 ps (1.33x the kit's netlist; the kit's own layout extracted the same way: 487 ps) at 0.44x its leakage; with every pfet at L 0.15 it was 426 ps but 0.94x the leakage. Every mux column carries one gate net in both rows (the p row takes the mirrored source order), so each has one poly contact; the dense wiring needs the assembler's negotiated router.
`celldefine
module kompa__xnor3_1 (A, B, C,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  Y
);
  output Y;
  input A;
  input B;
  input C;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire Y_f;
  assign Y_f = ~(A ^ B ^ C);
`ifdef USE_POWER_PINS
  assign Y = pwrgood ? Y_f : 1'bx;
`else
  assign Y = Y_f;
`endif
  specify
    if (B==1'b0 & C==1'b0) (A -=> Y) = (0.3938, 0.3919);
    if (B==1'b0 & C==1'b1) (A +=> Y) = (0.3036, 0.3803);
    if (B==1'b1 & C==1'b0) (A +=> Y) = (0.3004, 0.3702);
    if (B==1'b1 & C==1'b1) (A -=> Y) = (0.3919, 0.4075);
    if (A==1'b0 & C==1'b0) (B -=> Y) = (0.3602, 0.3283);
    if (A==1'b0 & C==1'b1) (B +=> Y) = (0.2666, 0.3477);
    if (A==1'b1 & C==1'b0) (B +=> Y) = (0.2609, 0.3406);
    if (A==1'b1 & C==1'b1) (B -=> Y) = (0.3647, 0.3393);
    if (A==1'b0 & B==1'b0) (C -=> Y) = (0.2871, 0.2566);
    if (A==1'b0 & B==1'b1) (C +=> Y) = (0.1926, 0.2324);
    if (A==1'b1 & B==1'b0) (C +=> Y) = (0.1922, 0.2337);
    if (A==1'b1 & B==1'b1) (C -=> Y) = (0.2874, 0.2565);
  endspecify
endmodule
`endcelldefine

// kompa__xor2_1: X = A ^ B as NOR(A,B) -> n1, X = AOI21(n1; A, B), the kit's own topology, in two rows per polarity: gate columns A, B, n1; A and B run through all four strips, n1 through three. The AOI pull-up (the output rise, the worst arc) sits in the wide inner p strip (1.03 at L 0.16), the NOR's series pull-up in the narrow outer one (0.5 at L 0.19, a stack: little leakage), the n1 pull-down in both n strips. Sizes from the compare bench (extracted, 20 fF / 50 ps) over 14 variants of this placement: inner p at L 0.15 gave 1.16x the kit's delay but 1.16x its leakage, at L 0.18 1.28x / 0.65x; narrow nfets (0.42) leak least (an nfet at W 0.55 leaks 0.25 pA, at 0.42 0.015 pA). Three gate columns cannot double the output stage: two gate columns next to each other cannot both put a poly contact on the same gap track (0.46 um apart, a pad is 0.27 wide: poly.2), which forces every column through all rows of both halves or through the middle rows. Two rows take 5 sites against 9 in one row.
`celldefine
module kompa__xor2_1 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A ^ B;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    if (B==1'b0) (A +=> X) = (0.2641, 0.3584);
    if (B==1'b1) (A -=> X) = (0.2221, 0.1621);
    if (A==1'b0) (B +=> X) = (0.2483, 0.3463);
    if (A==1'b1) (B -=> X) = (0.2357, 0.1608);
  endspecify
endmodule
`endcelldefine

// kompa__xor2_2: X = A ^ B as NOR(A,B) -> n1, X = AOI21(n1; A, B), the kit's own topology, in two rows per polarity: gate columns A, B, n1; A and B run through all four strips, n1 through three. The AOI pull-up (the output rise, the worst arc) sits in the wide inner p strip (1.03 at L 0.16), the NOR's series pull-up in the narrow outer one (0.5 at L 0.19, a stack: little leakage), the n1 pull-down in both n strips. Sizes from the compare bench (extracted, 20 fF / 50 ps) over 14 variants of this placement: inner p at L 0.15 gave 1.16x the kit's delay but 1.16x its leakage, at L 0.18 1.28x / 0.65x; narrow nfets (0.42) leak least (an nfet at W 0.55 leaks 0.25 pA, at 0.42 0.015 pA). Three gate columns cannot double the output stage: two gate columns next to each other cannot both put a poly contact on the same gap track (0.46 um apart, a pad is 0.27 wide: poly.2), which forces every column through all rows of both halves or through the middle rows. Two rows take 8 sites against 14 in one row. Drive 2: columns n1 A B B A n1, the output stage and the NOR twice; n1's pull-down only in the inner strip (two devices, not four: n1 rises through the narrow NOR stacks, and with four the extracted delay was 338 ps against 286 ps); the NOR pull-ups at L 0.15.
`celldefine
module kompa__xor2_2 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A ^ B;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    if (B==1'b0) (A +=> X) = (0.2378, 0.2993);
    if (B==1'b1) (A -=> X) = (0.2072, 0.1307);
    if (A==1'b0) (B +=> X) = (0.2180, 0.2819);
    if (A==1'b1) (B -=> X) = (0.2245, 0.1287);
  endspecify
endmodule
`endcelldefine

// kompa__xor2l_1: X = A ^ B, NOR + AOI21 like xor2_1 with narrow devices (nfets 0.42, hvt pfets 0.95 at L 0.19): the low-leakage leg and parity node of the macro.
`celldefine
module kompa__xor2l_1 (A, B,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A ^ B;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    if (B==1'b0) (A +=> X) = (0.2840, 0.2912);
    if (B==1'b1) (A -=> X) = (0.2728, 0.1548);
    if (A==1'b0) (B +=> X) = (0.2874, 0.2769);
    if (A==1'b1) (B -=> X) = (0.2546, 0.1562);
  endspecify
endmodule
`endcelldefine

// kompa__xor3_1: X = A ^ B ^ C with transmission-gate muxes: A buffered twice (An, Ab), B and C inverted, a B-mux gives P = A^B and Q = ~(A^B), a C-mux picks one, an output inverter drives. Chosen by measurement (schematic level, 20 fF / 50 ps): two cascaded NOR + AOI21 xor2 stages 554 ps / 17.7 fJ / 1.05 pW, an xor2 stage + inverter + C-mux 570-625 ps (extracted), the mux tree 347 ps / 22 fJ / 3.4 pW: only the muxes come near the kit's delay. Sizes (issue 14, extracted, 20 fF / 50 ps): the A inverters and the output inverter drive the slow arcs (A -> An -> Ab -> two muxes -> out): nfets 0.84 and pfets 1.85 at L 0.15 there, mux nfets 0.65 and pfets 1.29 at L 0.18, took the delay from 537 ps to 440 ps (1.33x the kit's netlist; the kit's own layout extracted the same way: 487 ps) at 0.44x its leakage; with every pfet at L 0.15 it was 426 ps but 0.94x the leakage. Every mux column carries one gate net in both rows (the p row takes the mirrored source order), so each has one poly contact; the dense wiring needs the assembler's negotiated router.
`celldefine
module kompa__xor3_1 (A, B, C,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X
);
  output X;
  input A;
  input B;
  input C;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`endif
  wire X_f;
  assign X_f = A ^ B ^ C;
`ifdef USE_POWER_PINS
  assign X = pwrgood ? X_f : 1'bx;
`else
  assign X = X_f;
`endif
  specify
    if (B==1'b0 & C==1'b0) (A +=> X) = (0.2920, 0.3866);
    if (B==1'b0 & C==1'b1) (A -=> X) = (0.3794, 0.4075);
    if (B==1'b1 & C==1'b0) (A -=> X) = (0.3788, 0.4109);
    if (B==1'b1 & C==1'b1) (A +=> X) = (0.2865, 0.3875);
    if (A==1'b0 & C==1'b0) (B +=> X) = (0.2493, 0.3415);
    if (A==1'b0 & C==1'b1) (B -=> X) = (0.3582, 0.3525);
    if (A==1'b1 & C==1'b0) (B -=> X) = (0.3619, 0.3511);
    if (A==1'b1 & C==1'b1) (B +=> X) = (0.2386, 0.3527);
    if (A==1'b0 & B==1'b0) (C +=> X) = (0.1826, 0.2503);
    if (A==1'b0 & B==1'b1) (C -=> X) = (0.2707, 0.2627);
    if (A==1'b1 & B==1'b0) (C -=> X) = (0.2702, 0.2650);
    if (A==1'b1 & B==1'b1) (C +=> X) = (0.1817, 0.2520);
  endspecify
endmodule
`endcelldefine
