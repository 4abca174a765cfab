// BURL real-number model
`timescale 1ns / 1ps
module burl_model #(
    parameter string PARAMS  = "model/burl_tt.params",
    parameter real   STEP_NS = 1000.0
) (
    input  logic en_core,
    input  logic byp,
    input  real  vdd,
    input  real  temp_c,
    output real  vref,
    output real  vref_raw,
    output real  idd_na
);
  // parameters of one corner, from the model bench's fit
  real vref0_v, line_v_per_v, tc1_v_per_c, tc2_v_per_c2, line_tc_v_per_v_c;
  real t_delay_us, tau_core_us, v_release_v, tau_byp_us, tau_filt_us, tau_off_us;
  real iq0_na, iq_line_na_per_v, iq_tc_na_per_c, ioff_na;

  // settled level of VREF_RAW at this supply and temperature
  function automatic real settled(input real supply, input real temp);
    real dv, dt;
    dv = supply - 3.3;
    dt = temp - 27.0;
    return vref0_v + line_v_per_v * dv + tc1_v_per_c * dt + tc2_v_per_c2 * dt * dt
           + line_tc_v_per_v_c * dv * dt;
  endfunction

  // first-order step toward a target with time constant tau
  function automatic real approach(input real value, input real target, input real tau_us);
    return target + (value - target) * $exp(-STEP_NS * 1.0e-3 / tau_us);
  endfunction

  // read the corner's parameter file
  task automatic load(input string path);
    int fd, code, index;
    logic [14:0] seen;
    string name, line;
    real value;
    seen = '0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "burl_model: cannot open %s", path);
    while (!$feof(fd)) begin
      code = $fgets(line, fd);
      if (code == 0 || line.len() < 2) continue;
      code = $sscanf(line, " %s", name);
      if (code != 1 || name.substr(0, 0) == "#") continue;
      code = $sscanf(line, "%s %f", name, value);
      if (code != 2) $fatal(1, "burl_model: unreadable line in %s: %s", path, line);
      if (name == "vref0_v") begin vref0_v = value; index = 0; end
      else if (name == "line_v_per_v") begin line_v_per_v = value; index = 1; end
      else if (name == "tc1_v_per_c") begin tc1_v_per_c = value; index = 2; end
      else if (name == "tc2_v_per_c2") begin tc2_v_per_c2 = value; index = 3; end
      else if (name == "line_tc_v_per_v_c") begin line_tc_v_per_v_c = value; index = 4; end
      else if (name == "t_delay_us") begin t_delay_us = value; index = 5; end
      else if (name == "tau_core_us") begin tau_core_us = value; index = 6; end
      else if (name == "v_release_v") begin v_release_v = value; index = 7; end
      else if (name == "tau_byp_us") begin tau_byp_us = value; index = 8; end
      else if (name == "tau_filt_us") begin tau_filt_us = value; index = 9; end
      else if (name == "tau_off_us") begin tau_off_us = value; index = 10; end
      else if (name == "iq0_na") begin iq0_na = value; index = 11; end
      else if (name == "iq_line_na_per_v") begin iq_line_na_per_v = value; index = 12; end
      else if (name == "iq_tc_na_per_c") begin iq_tc_na_per_c = value; index = 13; end
      else if (name == "ioff_na") begin ioff_na = value; index = 14; end
      else $fatal(1, "burl_model: unknown parameter %s in %s", name, path);
      if (seen[index]) $fatal(1, "burl_model: %s given twice in %s", name, path);
      seen[index] = 1'b1;
    end
    $fclose(fd);
    if (seen != '1) $fatal(1, "burl_model: parameters missing in %s (found %b)", path, seen);
  endtask

  string path;
  real   on_for_us;  // time since EN_CORE rose
  logic  pulling;    // start-up active, its bypass closed

  initial begin
    path = PARAMS;
    void'($value$plusargs("burl_params=%s", path));
    load(path);
    vref      = 0.0;
    vref_raw  = 0.0;
    idd_na    = ioff_na;
    on_for_us = 0.0;
    pulling   = 1'b0;
  end

  always #(STEP_NS) begin
    if (en_core) begin
      // core: quiet for the start-up's delay, then first order to its level
      on_for_us += STEP_NS * 1.0e-3;
      if (on_for_us > t_delay_us) vref_raw = approach(vref_raw, settled(vdd, temp_c), tau_core_us);

      // filter: the start-up holds its bypass until VREF_RAW passes its threshold
      pulling = vref_raw < v_release_v;
      vref = approach(vref, vref_raw, (byp || pulling) ? tau_byp_us : tau_filt_us);
      idd_na = iq0_na + iq_line_na_per_v * (vdd - 3.3) + iq_tc_na_per_c * (temp_c - 27.0);
    end else begin
      // off: core unbiased, VREF clamped to VSS
      on_for_us = 0.0;
      pulling = 1'b0;
      vref_raw = approach(vref_raw, 0.0, tau_off_us);
      vref = approach(vref, 0.0, tau_off_us);
      idd_na = ioff_na;
    end
  end
endmodule
