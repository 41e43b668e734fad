// The sign-off design of the synth and path gates: four 4-bit parity trees
// pa..pd, a flag y = !((pa | pb) & pc) ^ pd, and the equality of the nibbles
// a and b. With the written libraries abc maps parts of the parity trees
// and of the equality onto xnor2_1, the OR-AND-invert onto o21ai_1, and the
// rest (the XORs on its critical path, the AND trees) onto nand2_1, nand3_1
// and inv_4: the synth gate fails if a cell of the library is never used.
// The path gate times the longest path that crosses both an o21ai_1 and an
// xnor2_1 (src/check/path.rs). 16 inputs: the path's 15 side inputs stay
// within the 20 that the sensitizing search covers.
//
// Mapped cell counts (Yosys 0.69, sta/synth.ys.tmpl), 2026-12-17:
//   merged nominal library of the five-cell run: inv_4 x13, nand2_1 x24,
//     nand3_1 x7, o21ai_1 x1, xnor2_1 x13 (the variant library at hold-00:
//     the same); timed path c1 -> y, 7 cells, through xnor2_1 B and
//     o21ai_1 B1
//   the unit tests' libraries: the synthetic-table library of
//     check::accuracy::fixtures inv_4 x5, nand2_1 x1, nand3_1 x1, o21ai_1 x1,
//     xnor2_1 x17; the scalar library of check::sta::tests inv_4 x19,
//     nand2_1 x24, nand3_1 x5, o21ai_1 x3, xnor2_1 x14
module signoff (a0, a1, a2, a3, b0, b1, b2, b3, c0, c1, c2, c3, d0, d1, d2, d3, y, eq);
  input a0, a1, a2, a3, b0, b1, b2, b3, c0, c1, c2, c3, d0, d1, d2, d3;
  output y, eq;
  wire pa = a0 ^ a1 ^ a2 ^ a3;
  wire pb = b0 ^ b1 ^ b2 ^ b3;
  wire pc = c0 ^ c1 ^ c2 ^ c3;
  wire pd = d0 ^ d1 ^ d2 ^ d3;
  assign y = ~((pa | pb) & pc) ^ pd;
  assign eq = ({a3, a2, a1, a0} == {b3, b2, b1, b0});
endmodule
