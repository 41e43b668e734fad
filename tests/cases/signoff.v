// The sign-off design of the synth and path gates: four 4-bit parity trees
// pa..pd, a flag y = !((pa | pb) & pc) ^ pd, the equality of the nibbles a
// and b, and the flag y held in a transparent latch (enable g) whose output
// q drives the inverted 2:1 mux m = !(s ? m1 : q). With the written
// libraries abc maps parts of the parity trees and of the equality onto
// xnor2_1, the OR-AND-invert onto o21ai_1, and the rest (the XORs on its
// critical path, the AND trees) onto nand2_1, nand3_1 and inv_4; dfflibmap
// maps the latch onto dlxtp_1. The mux reads only inputs of its own and the
// latch's output (to abc a fresh input, its complement nowhere at hand):
// one mux2i_1 where the library has that cell (check::synth's test with a
// scalar mux2i_1), inv_4, nand2_1 and o21ai_1 where it has not. The synth
// gate fails if a cell of the library is never used.
// The path gate times the longest path that crosses both an o21ai_1 and an
// xnor2_1, and the longest path through the latch's D pin with g held high
// (src/check/path.rs). 19 inputs: each path's 18 side inputs stay within
// the 20 that the sensitizing search covers; g, s and m1 come last, the
// least significant side inputs, so the first sensitizing vector of the
// parity path keeps the others' values.
//
// Mapped cell counts (Yosys 0.69, sta/synth.ys.tmpl), 2026-12-18:
//   merged nominal library of the seven-cell run (`make`, the synth gate):
//     dlxtp_1 x1, inv_4 x13, mux2i_1 x1, nand2_1 x24, nand3_1 x7,
//     o21ai_1 x1, xnor2_1 x13, and the same at the variant library of
//     held-out point hold-00; timed paths c1 -> y, 7 cells, through xnor2_1
//     B and o21ai_1 B1, and a0 -> m, 10 cells, through dlxtp_1 D (g = 1,
//     s = 0), o21ai_1 A2 and mux2i_1 A0
//   the scalar library of check::sta::tests (seven cells): dlxtp_1 x1,
//     inv_4 x19, mux2i_1 x1, nand2_1 x24, nand3_1 x5, o21ai_1 x3, xnor2_1 x14
module signoff (a0, a1, a2, a3, b0, b1, b2, b3, c0, c1, c2, c3, d0, d1, d2, d3, g, s, m1, y, eq, m);
  input a0, a1, a2, a3, b0, b1, b2, b3, c0, c1, c2, c3, d0, d1, d2, d3, g, s, m1;
  output y, eq, m;
  wire pa = a0 ^ a1 ^ a2 ^ a3;
  wire pb = b0 ^ b1 ^ b2 ^ b3;
  wire pc = c0 ^ c1 ^ c2 ^ c3;
  wire pd = d0 ^ d1 ^ d2 ^ d3;
  wire q;
  assign y = ~((pa | pb) & pc) ^ pd;
  assign eq = ({a3, a2, a1, a0} == {b3, b2, b1, b0});
  // Yosys's own positive latch, instanced (read with -icells): an inferred
  // latch would draw Yosys's inference warning, which fails the gate.
  \$_DLATCH_P_ flag_latch (.E(g), .D(y), .Q(q));
  assign m = ~(s ? m1 : q);
endmodule
