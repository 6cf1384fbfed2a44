`timescale 1ns / 1ps
`include "model_parameters.svh"

module model_sweep;
  real iin;
  real iout;
  logic range;
  logic [4:0] trim;
  logic cal;

  int code_low;
  int code_high;
  int file;
  int high;
  real current;
  real settle_ns;
  string points;

  wacrssi_model #(`WACRSSI_MODEL_PARAMETERS, .TIME_STEP(10.0e-9)) channel (.*);

  initial begin
    if (!$value$plusargs("code_low=%d", code_low) || !$value$plusargs("code_high=%d", code_high)
        || !$value$plusargs("points=%s", points) || !$value$plusargs("settle_ns=%f", settle_ns))
      $fatal(1, "model_sweep needs +code_low, +code_high, +points and +settle_ns");
    file = $fopen(points, "r");
    if (file == 0) $fatal(1, "cannot open %s", points);

    // run mode, one input current at a time, each held until the pole has settled
    cal = 1'b0;
    while ($fscanf(file, "%d %f\n", high, current) == 2) begin
      range = high[0];
      trim = high ? code_high[4:0] : code_low[4:0];
      iin = current;
      #(settle_ns);
      $display("point %0d %.9e %.12e", high, current, iout);
    end
    $fclose(file);
    $display("sweep done");
    $finish;
  end
endmodule
