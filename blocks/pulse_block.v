// pulse-rack demo block (release 0.1): combinational, because the library has no
// flip-flop yet (0.2).  Synthesised by pulse_rack/yosys.py with our Liberty (tt).
//
//   - 8-bit adder (sum, cout), 3:8 decoder, parity and equality of a and b: synthesis
//     (abc) maps these onto inv/buf/nand2/nor2;
//   - a buffered, gated "clock" tree: clk -> clkbuf_16 -> 2 x clkbuf_8 -> 4 x clkbuf_4,
//     each leaf gated by two enables (nand2 from synthesis + clkinv_4) -> gclk[7:0].
//     With no register in the library there is no clock sink for CTS, so the tree is
//     written here with our clock cells (the CTS-style buffering) and kept dont_touch;
//     OpenROAD's repair_design buffers the other high-fanout nets;
//   - output drive ladders (buf_1..buf_16 on cout, inv_1..inv_16 on the parity): the
//     large drives synthesis would never pick for such small loads;
//   - a constant block ID (tie cells from Yosys hilomap) and an antenna diode on the clock
//     input.
// Instances named x_* are explicit library cells; the flow keeps them dont_touch.
module pulse_block (a, b, cin, sel, clk, en, sum, cout, dec, eq, par_n, gclk, id);
  input  [7:0] a, b;
  input        cin;
  input  [2:0] sel;
  input        clk;
  input  [7:0] en;
  output [7:0] sum;
  output       cout;
  output [7:0] dec;
  output       eq;
  output       par_n;
  output [7:0] gclk;
  output [3:0] id;

  // ---- synthesised logic -------------------------------------------------------------
  wire       c8;
  assign {c8, sum} = a + b + cin;
  assign dec = 8'b1 << sel;
  assign eq  = (a == b);
  wire par = ^{a, b, cin};
  assign id = 4'b1010;

  // ---- output drive ladders ----------------------------------------------------------
  wire [3:0] cb, pb;
  pulse_rack__buf_1  x_cbuf1  (.A(c8),    .X(cb[0]));
  pulse_rack__buf_2  x_cbuf2  (.A(cb[0]), .X(cb[1]));
  pulse_rack__buf_4  x_cbuf4  (.A(cb[1]), .X(cb[2]));
  pulse_rack__buf_8  x_cbuf8  (.A(cb[2]), .X(cb[3]));
  pulse_rack__buf_16 x_cbuf16 (.A(cb[3]), .X(cout));
  pulse_rack__inv_1  x_pinv1  (.A(par),   .Y(pb[0]));
  pulse_rack__inv_2  x_pinv2  (.A(pb[0]), .Y(pb[1]));
  pulse_rack__inv_4  x_pinv4  (.A(pb[1]), .Y(pb[2]));
  pulse_rack__inv_8  x_pinv8  (.A(pb[2]), .Y(pb[3]));
  pulse_rack__inv_16 x_pinv16 (.A(pb[3]), .Y(par_n));

  // ---- buffered, gated clock tree ----------------------------------------------------
  (* keep *) pulse_rack__diode x_clkdiode (.DIODE(clk));
  wire       ck_root;
  wire [1:0] ck_mid;
  wire [3:0] ck_leaf;
  wire [7:0] gclk_n;
  pulse_rack__clkbuf_16 x_ckroot (.A(clk), .X(ck_root));
  pulse_rack__clkbuf_8  x_ckmid0 (.A(ck_root), .X(ck_mid[0]));
  pulse_rack__clkbuf_8  x_ckmid1 (.A(ck_root), .X(ck_mid[1]));
  pulse_rack__clkbuf_4  x_ckleaf0 (.A(ck_mid[0]), .X(ck_leaf[0]));
  pulse_rack__clkbuf_4  x_ckleaf1 (.A(ck_mid[0]), .X(ck_leaf[1]));
  pulse_rack__clkbuf_4  x_ckleaf2 (.A(ck_mid[1]), .X(ck_leaf[2]));
  pulse_rack__clkbuf_4  x_ckleaf3 (.A(ck_mid[1]), .X(ck_leaf[3]));
  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : gate
      assign gclk_n[i] = ~(ck_leaf[i / 2] & en[i]);
      pulse_rack__clkinv_4 x_ckgate (.A(gclk_n[i]), .Y(gclk[i]));
    end
  endgenerate
endmodule
