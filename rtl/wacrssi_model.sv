`timescale 1ns / 1ps

// gains in A/A, weights and half elements relative to the range's gain at code 16,
// offsets in A, times in s. The defaults are the divider's nominal fractions and the
// time constants that the model bench fitted at tt on the extracted core.
module wacrssi_model #(
    parameter real GAIN_LOW = 1.0,
    parameter real GAIN_HIGH = 0.02,
    parameter real WEIGHT_LOW_0 = 2.0 / 405.0,
    parameter real WEIGHT_LOW_1 = 4.0 / 405.0,
    parameter real WEIGHT_LOW_2 = 8.0 / 405.0,
    parameter real WEIGHT_LOW_3 = 16.0 / 405.0,
    parameter real WEIGHT_LOW_4 = 32.0 / 405.0,
    parameter real WEIGHT_HIGH_0 = 2.0 / 405.0,
    parameter real WEIGHT_HIGH_1 = 4.0 / 405.0,
    parameter real WEIGHT_HIGH_2 = 8.0 / 405.0,
    parameter real WEIGHT_HIGH_3 = 16.0 / 405.0,
    parameter real WEIGHT_HIGH_4 = 32.0 / 405.0,
    parameter real HALF_LOW = 1.0 / 405.0,
    parameter real HALF_HIGH = 1.0 / 405.0,
    parameter real OFFSET_LOW = 0.0,
    parameter real OFFSET_HIGH = 0.0,
    parameter real TAU_LOW = 0.66e-6,
    parameter real TAU_HIGH = 77.0e-9,
    parameter real TIME_STEP = 1.0e-9
) (
    input  real        iin,
    input  logic       range,
    input  logic [4:0] trim,
    input  logic       cal,
    output real        iout
);

  localparam logic [4:0] NOMINAL = 5'd16;
  localparam real DECAY_LOW = $exp(-TIME_STEP / TAU_LOW);
  localparam real DECAY_HIGH = $exp(-TIME_STEP / TAU_HIGH);

  // gain(range, code) = G16 * (1 + sum over bits of (code_b - nominal_b) * W_b - cal * H)
  function automatic real gain(input logic high, input logic [4:0] code, input logic calibrating);
    real weights[5];
    real relative;
    if (high) weights = '{WEIGHT_HIGH_0, WEIGHT_HIGH_1, WEIGHT_HIGH_2, WEIGHT_HIGH_3, WEIGHT_HIGH_4};
    else weights = '{WEIGHT_LOW_0, WEIGHT_LOW_1, WEIGHT_LOW_2, WEIGHT_LOW_3, WEIGHT_LOW_4};
    relative = 1.0;
    for (int b = 0; b < 5; b++) relative += (real'(code[b]) - real'(NOMINAL[b])) * weights[b];
    if (calibrating) relative -= high ? HALF_HIGH : HALF_LOW;
    gain = (high ? GAIN_HIGH : GAIN_LOW) * relative;
  endfunction

  real target;
  real not_a_number;
  logic lost;

  initial begin
    not_a_number = 0.0 / 0.0;
    iout = 0.0;
    lost = 1'b0;
  end

  // one step of the range's pole, exact for an input held over the step. An unknown control
  // makes the output NaN, and the pole starts again from zero once every control is known.
  // ($isunknown of a concatenation keeps its first value in Icarus 13, so the reduction is used.)
  always #(TIME_STEP * 1.0e9) begin
    if ((^{range, trim, cal}) === 1'bx) begin
      iout = not_a_number;
      lost = 1'b1;
    end else if (lost) begin
      iout = 0.0;
      lost = 1'b0;
    end else begin
      target = gain(range, trim, cal) * iin + (range ? OFFSET_HIGH : OFFSET_LOW);
      iout = target + (iout - target) * (range ? DECAY_HIGH : DECAY_LOW);
    end
  end

endmodule
