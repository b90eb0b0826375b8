module trim_fsm (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       trim_start,
  input  logic       trim_ovr,
  input  logic [4:0] trim_in,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       half,
  output logic       cal_en,
  output logic       cal_neg,
  output logic       trim_done,
  output logic [4:0] trim_code
);

  localparam logic [4:0] code_nominal = 5'd16;
  localparam logic [5:0] trial_first = 6'b100000;

  logic [4:0] stored;
  logic [5:0] trial;
  logic [5:0] trial_bit;
  logic [5:0] first_result;
  logic [1:0] cycle;
  logic       start_seen;

  logic        too_high;
  logic [5:0]  decided;
  logic [6:0]  gap;
  logic [12:0] bend;
  logic [16:0] mean_scaled;
  logic [16:0] corrected;
  logic [4:0]  result;

  // search two crosses input and target, so the sense of cmp is inverted
  assign too_high = cmp ^ cal_neg;
  assign decided = too_high ? (trial & ~trial_bit) : trial;

  // Each search ends on the half code below its crossing, so the crossings'
  // mean is (sum + 1) / 4 codes. The gain step shrinks by about 1/64 of itself
  // a code, which lifts that mean by gap^2 / 2048 codes when the searches end
  // gap half codes apart, so this is taken off. The trim reads the gain about
  // 0.4% low, so the code at or below the mean is kept, not the nearest.
  assign gap = first_result > decided ? 7'(first_result - decided) : 7'(decided - first_result);
  assign bend = (13'(gap) * 13'(gap)) >> 2;
  assign mean_scaled = (17'(first_result) + 17'(decided) + 17'd1) << 7;
  assign corrected = mean_scaled > 17'(bend) ? mean_scaled - 17'(bend) : 17'd0;
  // at most 31.75 codes, with both searches at the top
  assign result = corrected[13:9];

  // trim bank
  assign code = trim_ovr ? trim_in : cal_en ? trial[5:1] : stored;
  assign half = cal_en & ~trim_ovr & trial[0];
  assign trim_code = code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stored <= code_nominal;
      trial <= 6'd0;
      trial_bit <= 6'd0;
      first_result <= 6'd0;
      cycle <= 2'd0;
      start_seen <= 1'b0;
      cal_en <= 1'b0;
      cal_neg <= 1'b0;
      trim_done <= 1'b0;
    end else begin
      start_seen <= trim_start;

      // power-down abort
      if (pd) begin
        cal_en <= 1'b0;
        cal_neg <= 1'b0;
      end else if (!cal_en) begin
        if (trim_start && !start_seen) begin
          cal_en <= 1'b1;
          trim_done <= 1'b0;
          trial <= trial_first;
          trial_bit <= trial_first;
          cycle <= 2'd0;
        end
      end else if (cycle != 2'd2) begin
        cycle <= cycle + 2'd1;
      end else begin
        cycle <= 2'd0;
        if (!trial_bit[0]) begin
          trial <= decided | (trial_bit >> 1);
          trial_bit <= trial_bit >> 1;
        end else if (!cal_neg) begin
          first_result <= decided;
          cal_neg <= 1'b1;
          trial <= trial_first;
          trial_bit <= trial_first;
        end else begin
          stored <= result;
          cal_en <= 1'b0;
          cal_neg <= 1'b0;
          trim_done <= 1'b1;
        end
      end
    end
  end

endmodule
