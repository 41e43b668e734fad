// A small combinational design for the timed-path check: an AND-OR chain
// of eight inputs. Mapped onto inv_4, nand2_1 and nand3_1 it uses all three
// cells and has paths of at least five cell levels from a, b and c to y.
module chain (a, b, c, d, e, f, g, h, y);
  input a, b, c, d, e, f, g, h;
  output y;
  assign y = h & (g | (f & (e | (d & (a | b | c)))));
endmodule
