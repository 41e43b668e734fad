// The sign-off design of the synth and path gates: four 4-bit parity trees
// pa..pd, a flag y = !((pa | pb) & pc) ^ pd, the equality of the nibbles
// a and b, and an inverted 2:1 mux m = !(s ? m1 : m0). With the written
// libraries abc maps parts of the parity trees and of the equality onto
// xnor2_1, the OR-AND-invert onto o21ai_1, the mux onto mux2i_1, and the
// rest (the XORs on its critical path, the AND trees) onto nand2_1, nand3_1
// and inv_4: the synth gate fails if a cell of the library is never used.
// The mux has inputs of its own: on inputs the parity trees share, abc
// restructured the trees around it (measured on the merged nominal
// library: ~(c0 ? d1 : d0) mapped onto nand2_1 and o21ai_1 and moved 9
// nand2_1 and 3 xnor2_1 into the trees), and where an input's complement
// is at hand (~(d3 ? b3 : a3), b3 inverted for the equality) abc chose
// nand2_1 and o21ai_1, smaller than mux2i_1. The path gate times the
// longest path that crosses both an o21ai_1 and an xnor2_1
// (src/check/path.rs); the mux is on no such path. 19 inputs: the path's
// 18 side inputs stay within the 20 that the sensitizing search covers,
// and s, m0 and m1 come last, the least significant side inputs, so the
// first sensitizing vector of the parity path keeps the others' values.
//
// Mapped cell counts (Yosys 0.69, sta/synth.ys.tmpl), 2026-12-18:
//   merged nominal library of the six-cell run: inv_4 x13, mux2i_1 x1,
//     nand2_1 x24, nand3_1 x7, o21ai_1 x1, xnor2_1 x13 (the variant library
//     at hold-00: the same); timed path c1 -> y, 7 cells, through xnor2_1 B
//     and o21ai_1 B1 (the five cells' counts and path are those of the
//     five-cell run before the mux was added)
//   the unit tests' libraries: the synthetic-table library of
//     check::accuracy::fixtures inv_4 x5, mux2i_1 x1, nand2_1 x1, nand3_1 x1,
//     o21ai_1 x1, xnor2_1 x17; the scalar library of check::sta::tests
//     inv_4 x19, mux2i_1 x1, nand2_1 x24, nand3_1 x5, o21ai_1 x3, xnor2_1 x14
module signoff (a0, a1, a2, a3, b0, b1, b2, b3, c0, c1, c2, c3, d0, d1, d2, d3, s, m0, m1, y, eq, m);
  input a0, a1, a2, a3, b0, b1, b2, b3, c0, c1, c2, c3, d0, d1, d2, d3, s, m0, m1;
  output y, eq, m;
  wire pa = a0 ^ a1 ^ a2 ^ a3;
  wire pb = b0 ^ b1 ^ b2 ^ b3;
  wire pc = c0 ^ c1 ^ c2 ^ c3;
  wire pd = d0 ^ d1 ^ d2 ^ d3;
  assign y = ~((pa | pb) & pc) ^ pd;
  assign eq = ({a3, a2, a1, a0} == {b3, b2, b1, b0});
  assign m = ~(s ? m1 : m0);
endmodule
