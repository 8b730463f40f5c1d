`timescale 1ns / 1ps

// real-number model of the array, the sample-and-difference circuit and the ico; currents in ua
module serstep_analog_model (
    input  logic [14:0] t_sel,
    input  logic [3:0]  b_sel,
    input  logic [4:0]  trim,
    input  logic        s1,
    input  logic        s2,
    input  logic        be0,
    input  logic        be1,
    input  logic        sten,
    output logic        cko
);

  localparam int ICO_POINTS = 3;
  localparam real TICK_NS = 1.0;

  // array: segment currents at the reset trim code, full scale against the trim legs
  real zero_ua;
  real thermo_ua[15];
  real binary_ua[4];
  real full_scale_code0_ua;
  real trim_leg_ua[5];

  // sample-and-difference: standing ico current, gain and pedestal against m1 current
  real standing_ua;
  real gain;
  real pedestal_ua;
  real pedestal_slope;
  real pedestal_m1_ua;
  real bias0_units;
  real bias1_units;

  // ico: frequency at measured input currents, and its start-up delay
  real ico_current_ua[ICO_POINTS];
  real ico_frequency_mhz[ICO_POINTS];
  real ico_start_ns;

  function automatic real read_parameter(input integer file, input string expected);
    string name;
    real value;
    if ($fscanf(file, "%s %f\n", name, value) != 2 || name != expected) begin
      $display("model: parameter %s missing or out of order (read %s)", expected, name);
      $fatal(1);
    end
    return value;
  endfunction

  function automatic integer open_parameters(input string path);
    integer file;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("model: cannot open %s", path);
      $fatal(1);
    end
    return file;
  endfunction

  task automatic load_array(input string path);
    integer file;
    file = open_parameters(path);
    zero_ua = read_parameter(file, "zero_ua");
    for (int k = 0; k < 15; k++) thermo_ua[k] = read_parameter(file, $sformatf("t%0d_ua", k));
    for (int k = 0; k < 4; k++) binary_ua[k] = read_parameter(file, $sformatf("b%0d_ua", k));
    full_scale_code0_ua = read_parameter(file, "full_scale_code0_ua");
    for (int k = 0; k < 5; k++) trim_leg_ua[k] = read_parameter(file, $sformatf("trim%0d_ua", k));
    $fclose(file);
  endtask

  task automatic load_selftest(input string path);
    integer file;
    file = open_parameters(path);
    standing_ua = read_parameter(file, "standing_ua");
    gain = read_parameter(file, "gain");
    pedestal_ua = read_parameter(file, "pedestal_ua");
    pedestal_slope = read_parameter(file, "pedestal_slope");
    pedestal_m1_ua = read_parameter(file, "pedestal_m1_ua");
    bias0_units = read_parameter(file, "bias0_units");
    bias1_units = read_parameter(file, "bias1_units");
    for (int k = 0; k < ICO_POINTS; k++) begin
      ico_current_ua[k] = read_parameter(file, $sformatf("ico_current%0d_ua", k));
      ico_frequency_mhz[k] = read_parameter(file, $sformatf("ico_frequency%0d_mhz", k));
    end
    ico_start_ns = read_parameter(file, "ico_start_ns");
    $fclose(file);
  endtask

  // array

  function automatic real full_scale_at(input logic [4:0] code);
    real sum = full_scale_code0_ua;
    for (int k = 0; k < 5; k++) if (code[k]) sum += trim_leg_ua[k];
    return sum;
  endfunction

  // every unit follows the master mirror, so the trim scales the whole array alike
  function automatic real trim_scale(input logic [4:0] code);
    return full_scale_at(code) / full_scale_at(5'd16);
  endfunction

  function automatic real array_current(input logic [14:0] t, input logic [3:0] b, input logic [4:0] code);
    real sum = zero_ua;
    for (int k = 0; k < 15; k++) if (t[k]) sum += thermo_ua[k];
    for (int k = 0; k < 4; k++) if (b[k]) sum += binary_ua[k];
    return sum * trim_scale(code);
  endfunction

  function automatic real unit_ua(input logic [4:0] code);
    return (array_current('1, '1, code) - array_current('0, '0, code)) / 255.0;
  endfunction

  // sample-and-difference

  real held_ua = 0.0;
  real m1_ua = 0.0;

  always @(negedge s1) begin
    held_ua = array_current(t_sel, b_sel, trim);
    m1_ua = held_ua + (be0 * bias0_units + be1 * bias1_units) * unit_ua(trim);
  end

  // the frequency changes only with a control, so it is worked out on each control edge
  real frequency_mhz = 0.0;

  always @(t_sel, b_sel, trim, s1, s2, be0, be1, sten, held_ua) frequency_mhz = ico_frequency(ico_input());

  // the bias sources are array units on the same mirror, so they follow the trim as well
  function automatic real ico_input();
    real follow = trim_scale(trim);
    real step_ua;
    if (!s2) return follow * standing_ua;
    step_ua = array_current(t_sel, b_sel, trim) - held_ua;
    return follow * (standing_ua + pedestal_ua) + gain * step_ua
           + pedestal_slope * (m1_ua - follow * pedestal_m1_ua);
  endfunction

  // ico: quadratic through the measured points
  function automatic real ico_frequency(input real current_ua);
    real sum = 0.0;
    for (int j = 0; j < ICO_POINTS; j++) begin
      real term = ico_frequency_mhz[j];
      for (int k = 0; k < ICO_POINTS; k++)
        if (k != j) term *= (current_ua - ico_current_ua[k]) / (ico_current_ua[j] - ico_current_ua[k]);
      sum += term;
    end
    return (sum > 0.0) ? sum : 0.0;
  endfunction

  // phase in cycles since the ring started, carried across every gate
  real phase = 0.0;
  real running_since_ns = -1.0;

  initial cko = 1'b0;

  always @(posedge sten) running_since_ns = $realtime + ico_start_ns;

  always @(negedge sten) begin
    running_since_ns = -1.0;
    phase = 0.0;
    cko = 1'b0;
  end

  initial begin
    forever begin
      real cycles_per_ns;
      real next_phase;
      real edge_ns;
      if (sten && running_since_ns >= 0.0 && $realtime >= running_since_ns) begin
        cycles_per_ns = frequency_mhz * 1.0e-3;
        if (cycles_per_ns * TICK_NS >= 0.5) begin
          $display("model: ico at %g MHz is too fast for the %g ns tick", cycles_per_ns * 1e3, TICK_NS);
          $fatal(1);
        end
        next_phase = phase + cycles_per_ns * TICK_NS;
        if ($floor(2.0 * next_phase) > $floor(2.0 * phase)) begin
          edge_ns = (($floor(2.0 * phase) + 1.0) / 2.0 - phase) / cycles_per_ns;
          #(edge_ns) cko = ~cko;
          #(TICK_NS - edge_ns);
        end else #(TICK_NS);
        if (sten) phase = next_phase;
      end else #(TICK_NS);
    end
  end

endmodule
