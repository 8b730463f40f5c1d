`timescale 1ns / 1ps

// real-number model of the array, the sample-and-difference circuit and the ico; currents in ua
module serstep_analog_model #(
    parameter int THERMO = 15,
    parameter int BINARY = 4
) (
    input  logic [THERMO-1:0] t_sel,
    input  logic [BINARY-1:0] b_sel,
    input  logic [4:0]        trim,
    input  logic              s1,
    input  logic              s2,
    input  logic              be0,
    input  logic              be1,
    input  logic              sten,
    output logic              cko
);

  localparam int ICO_POINTS = 3;
  localparam real LEVELS = (THERMO + 1) * (1 << BINARY) - 1;

  // array: segment currents at the reset trim code, full scale against the trim legs
  real zero_ua;
  real thermo_ua[THERMO];
  real binary_ua[BINARY];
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

  // held noise a cycle at the memory input, and the spread of the standing current, both rms
  real noise_ua;
  real standing_sigma_ua;
  real standing_offset_ua = 0.0;
  integer noise_seed = 1;

  function automatic real normal();
    return $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;
  endfunction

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
    for (int k = 0; k < THERMO; k++) thermo_ua[k] = read_parameter(file, $sformatf("t%0d_ua", k));
    for (int k = 0; k < BINARY; k++) binary_ua[k] = read_parameter(file, $sformatf("b%0d_ua", k));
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
    noise_ua = read_parameter(file, "noise_ua");
    standing_sigma_ua = read_parameter(file, "standing_sigma_ua");
    $fclose(file);
    standing_offset_ua = standing_sigma_ua * normal();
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

  function automatic real array_current(input logic [THERMO-1:0] t, input logic [BINARY-1:0] b,
                                        input logic [4:0] code);
    real sum = zero_ua;
    for (int k = 0; k < THERMO; k++) if (t[k]) sum += thermo_ua[k];
    for (int k = 0; k < BINARY; k++) if (b[k]) sum += binary_ua[k];
    return sum * trim_scale(code);
  endfunction

  function automatic real unit_ua(input logic [4:0] code);
    return (array_current('1, '1, code) - array_current('0, '0, code)) / LEVELS;
  endfunction

  // sample-and-difference, with a fresh noise sample each time s1 opens

  real held_ua = 0.0;
  real m1_ua = 0.0;

  always @(negedge s1) begin
    held_ua = array_current(t_sel, b_sel, trim) + noise_ua * normal();
    m1_ua = held_ua + (be0 * bias0_units + be1 * bias1_units) * unit_ua(trim);
  end

  // the bias sources are array units on the same mirror, so they follow the trim as well
  function automatic real ico_input();
    real follow = trim_scale(trim);
    real standing = standing_ua + standing_offset_ua;
    real step_ua;
    if (!s2) return follow * standing;
    step_ua = array_current(t_sel, b_sel, trim) - held_ua;
    return follow * (standing + pedestal_ua) + gain * step_ua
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

  // ring phase in cycles at phase_ns, advancing at rate cycles a ns until the next change
  real  phase = 0.0;
  real  phase_ns = 0.0;
  real  rate = 0.0;
  logic running = 1'b0;
  event retimed;

  function automatic real phase_now();
    return phase + rate * ($realtime - phase_ns);
  endfunction

  task automatic set_rate(input real cycles_per_ns);
    phase = phase_now();
    phase_ns = $realtime;
    rate = cycles_per_ns;
    ->retimed;
  endtask

  initial cko = 1'b0;

  always @(posedge sten) begin
    #(ico_start_ns);
    if (sten) running = 1'b1;
  end

  always @(negedge sten) begin
    running = 1'b0;
    phase = 0.0;
    phase_ns = $realtime;
    rate = 0.0;
    cko = 1'b0;
    ->retimed;
  end

  // the frequency changes only with a control, so it is worked out on each control edge
  always @(t_sel, b_sel, trim, s1, s2, be0, be1, running, held_ua)
    if (running) set_rate(ico_frequency(ico_input()) * 1.0e-3);

  // the next edge is placed where the phase crosses the next half cycle, and placed again
  // whenever the rate changes before it
  always begin : ring
    real target;
    if (rate > 0.0) begin
      target = ($floor(2.0 * phase_now()) + 1.0) / 2.0;
      #((target - phase_now()) / rate);
      phase = target;
      phase_ns = $realtime;
      cko = ~cko;
    end else @(retimed);
  end

  always @(retimed) disable ring;

endmodule
