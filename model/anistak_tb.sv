// Envelope file testbench of the Anistak model, one stimulus row per time step

module anistak_tb;

  localparam string STIMULUS_HEADER = "# main_i main_q aux_i aux_q vcc\n";

  real main_i, main_q, aux_i, aux_q, vcc, out_i, out_q;
  string stimulus_path, response_path, header, rest;
  int stimulus, response, count, row;

  anistak dut (
      .in_main_i(main_i),
      .in_main_q(main_q),
      .in_aux_i (aux_i),
      .in_aux_q (aux_q),
      .vcc      (vcc),
      .out_i    (out_i),
      .out_q    (out_q)
  );

  initial begin
    // Files
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus=PATH given");
    if (!$value$plusargs("response=%s", response_path)) $fatal(1, "no +response=PATH given");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "%s: cannot open the stimulus", stimulus_path);

    // Header and count
    if ($fgets(header, stimulus) == 0 || header != STIMULUS_HEADER)
      $fatal(1, "%s: the first line is not the stimulus header '%s'", stimulus_path,
             STIMULUS_HEADER.substr(0, STIMULUS_HEADER.len() - 2));
    if ($fscanf(stimulus, "%d", count) != 1 || count < 1)
      $fatal(1, "%s: the second line is not a sample count", stimulus_path);

    response = $fopen(response_path, "w");
    if (response == 0) $fatal(1, "%s: cannot open the response", response_path);
    $fwrite(response, "# out_i out_q\n%0d\n", count);

    // Samples
    for (row = 1; row <= count; row++) begin
      if ($fscanf(stimulus, "%f %f %f %f %f", main_i, main_q, aux_i, aux_q, vcc) != 5)
        $fatal(1, "%s: sample %0d of %0d cannot be read", stimulus_path, row, count);
      #1;
      $fwrite(response, "%.16e %.16e\n", out_i, out_q);
    end
    if ($fscanf(stimulus, " %s", rest) != -1)
      $fatal(1, "%s: more than %0d samples", stimulus_path, count);

    $fclose(stimulus);
    $fclose(response);
    $finish;
  end

endmodule
