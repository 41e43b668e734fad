// The sign-off design for a library with no latch cell: tests/cases/
// signoff.v with its transparent latch taken out (q is the flag y itself),
// everything else the same. The synth gate maps it onto a written library
// that defines no latch cell, which a CI run's variant library is: CI
// models only its sample of cells (README, "The CI sample"), and the
// variant library holds only modelled cells. With no latch cell in the
// library dfflibmap could not map signoff.v's latch and OpenSTA could not
// link it. The nominal library, which holds every cell, is mapped with
// signoff.v itself. abc maps the logic onto the combinational cells the
// library has; every cell of the library must still be used.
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
  // No latch: the flag drives the mux directly (g is left unread).
  assign q = y;
  assign m = ~(s ? m1 : q);
endmodule
