`timescale 1ns / 1fs

// Bench of the loop model: a DC, stepped or sine input, or the DACs forced from a file of decisions
module pipsa_mod2_tb;

  real vin;
  wire clk, dout;

  pipsa_mod2_model model (.vin(vin), .clk(clk), .dout(dout));

  string output_path, decisions_path, levels_path;
  integer periods, output_file, decisions_file, levels_file, written, held;
  real dc, amplitude, frequency, phase, start, reading;
  bit forced;

  function integer next_decision();
    integer value;
    if ($fscanf(decisions_file, "%d", value) != 1 || (value != 1 && value != -1))
      $fatal(1, "decision %0d of %s is missing or not +-1", written, decisions_path);
    return value;
  endfunction

  // set-up
  initial begin
    if (!$value$plusargs("periods=%d", periods) || periods < 1) $fatal(1, "no +periods=COUNT");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "no +output=PATH");
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "cannot write %s", output_path);
    written = 0;
    forced = $value$plusargs("decisions=%s", decisions_path);
    vin = 0.0;

    if (forced) begin
      decisions_file = $fopen(decisions_path, "r");
      if (decisions_file == 0) $fatal(1, "cannot open the decisions %s", decisions_path);
      model.forced = 1;
      model.forced_decision = next_decision();
    end
    else if ($value$plusargs("dc=%f", dc)) begin
      vin = dc;
    end
    else if ($value$plusargs("levels=%s", levels_path)) begin
      // one input level a period, read a quarter period ahead of the period's halfway reading
      levels_file = $fopen(levels_path, "r");
      if (levels_file == 0) $fatal(1, "cannot open the levels %s", levels_path);
      wait (model.period > 0.0);
      for (held = 0; ; held = held + 1) begin
        #(((held + 0.25) * model.period + model.sampling_delay) * 1e9 - $realtime);
        if ($fscanf(levels_file, "%f", dc) != 1) $fatal(1, "level %0d of %s is missing", held, levels_path);
        vin = dc;
      end
    end
    else begin
      if (!($value$plusargs("amplitude=%f", amplitude) && $value$plusargs("frequency=%f", frequency)
            && $value$plusargs("phase=%f", phase) && $value$plusargs("start=%f", start)))
        $fatal(1, "no +dc=VOLTS or +levels=PATH, and the tone lacks one of +amplitude, +frequency, +phase, +start");

      // The model reads vin at each sampling instant and halfway between, so the bench sets it a quarter period ahead.
      wait (model.period > 0.0);
      for (reading = model.period / 2.0 + model.sampling_delay; ; reading = reading + model.period / 2.0) begin
        #((reading - model.period / 4.0) * 1e9 - $realtime);
        vin = amplitude * $sin(2.0 * 3.14159265358979323846 * frequency * (reading - start) + phase);
      end
    end
  end

  // one line a sampling instant
  always @(model.sampled) begin
    if (forced) begin
      $fdisplay(output_file, "%.12e %.12e %.12e", model.q_sample, model.x1_sample, model.x2_sample);
      if (written + 1 < periods) model.forced_decision = next_decision();
    end
    else begin
      $fdisplay(output_file, "%0d", model.decision);
    end
    written = written + 1;
    if (written == periods) begin
      $fclose(output_file);
      $finish;
    end
  end

endmodule
