// BURL model testbench, settled points
`timescale 1ns / 1ps
module burl_model_tb;
  logic en_core = 1'b0;
  logic byp = 1'b0;
  real  vdd = 3.3;
  real  temp_c = 27.0;
  real  vref, vref_raw, idd_na;

  burl_model dut (
      .en_core(en_core),
      .byp(byp),
      .vdd(vdd),
      .temp_c(temp_c),
      .vref(vref),
      .vref_raw(vref_raw),
      .idd_na(idd_na)
  );

  string path;
  int    fd, code;
  real   supply, temp, wait_us;

  // Each line of +points is "vdd temp wait_us": the inputs are set, and
  // VREF is printed once the wait is over.
  initial begin
    if (!$value$plusargs("points=%s", path)) $fatal(1, "burl_model_tb: no +points=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "burl_model_tb: cannot open %s", path);

    // enable, then walk the points
    #1 en_core = 1'b1;
    while (!$feof(fd)) begin
      code = $fscanf(fd, "%f %f %f\n", supply, temp, wait_us);
      if (code == -1) break;
      if (code != 3) $fatal(1, "burl_model_tb: unreadable point in %s", path);
      vdd = supply;
      temp_c = temp;
      #(wait_us * 1000.0);
      $display("point %.4f %.3f %.9f %.6f", vdd, temp_c, vref, idd_na);
    end
    $fclose(fd);
    $display("burl_model_tb: done");
    $finish;
  end
endmodule
