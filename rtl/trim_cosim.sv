module trim_cosim (
  // vlnggen reorders separate ports, so there is one vector each way.
  // d_cosim takes vector bits msb first: its first input node is din[10]
  // and its first output node is dout[9].
  //
  // | bit       | signal         |
  // |-----------|----------------|
  // | din[10]   | clk            |
  // | din[9]    | rst_n          |
  // | din[8]    | pd             |
  // | din[7]    | trim_start     |
  // | din[6]    | trim_ovr       |
  // | din[5:1]  | trim_in[4:0]   |
  // | din[0]    | cmp            |
  // | dout[9:5] | code[4:0]      |
  // | dout[4]   | half           |
  // | dout[3]   | cal_en         |
  // | dout[2]   | cal_neg        |
  // | dout[1]   | trim_done      |
  // | dout[0]   | readback error |
  //
  // The readback error bit is high whenever trim_code differs from code.
  input  logic [10:0] din,
  output logic [9:0]  dout
);

  logic [4:0] code;
  logic [4:0] trim_code;
  logic       half;
  logic       cal_en;
  logic       cal_neg;
  logic       trim_done;

  trim_fsm fsm (
    .clk(din[10]),
    .rst_n(din[9]),
    .pd(din[8]),
    .trim_start(din[7]),
    .trim_ovr(din[6]),
    .trim_in(din[5:1]),
    .cmp(din[0]),
    .code(code),
    .half(half),
    .cal_en(cal_en),
    .cal_neg(cal_neg),
    .trim_done(trim_done),
    .trim_code(trim_code)
  );

  assign dout = {code, half, cal_en, cal_neg, trim_done, trim_code != code};

endmodule
