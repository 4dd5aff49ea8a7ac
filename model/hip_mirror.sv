// Real-number model of the hip-mirror loop, with each block as its bench at one corner shows it.
`timescale 1ns / 1ps

module hip_mirror_model #(
  parameter PARAMS = ""          // parameter file, "name value" a line; empty keeps the nominal values
) (
  input  logic clk,              // sampling clock, rising edge decides
  input  real  iin_a,            // sensor current into iin_p (A)
  output logic dout,             // 1 follows a positive input
  output real  ifs_a             // full scale, DAC1's current (A)
);

  localparam real PI = 3.14159265358979;

  // PARAMETERS, NOMINAL VALUES OF THE PLAN
  // Integrators: H(s) = gain (1 + s/z1)(1 + s/z2) / ((1 + s/p1)(1 + s/p2)), frequencies in Hz.
  // A zero may be negative (right half plane); a pole or zero of 1e15 Hz stands for none.
  real period_ns     = 781.25;
  real step_ns       = 6.25;      // 125 steps a period
  real int1_gain     = 50.0;      // w1 T = 0.25 and p1 T = 0.005
  real int1_p1_hz    = 1018.6;
  real int1_p2_hz    = 1e15;
  real int1_z1_hz    = 1e15;
  real int1_z2_hz    = 1e15;
  real int2_gain     = 16.0;      // k2 gm2 / C2 = 1 / T and p2 T = 0.0625
  real int2_p1_hz    = 12732.4;
  real int2_p2_hz    = 1e15;
  real int2_z1_hz    = 1e15;
  real int2_z2_hz    = 1e15;
  real dac1_p_a      = 2e-6;      // DAC1 sinking from in_p (bit = 1)
  real dac1_n_a      = 2e-6;      // DAC1 sinking from in_n (bit = 0)
  real dac2_p_a      = 0.75e-6;   // DAC2 sinking from INT2's in_p (bit = 0)
  real dac2_n_a      = 0.75e-6;   // DAC2 sinking from INT2's in_n (bit = 1)
  real dac_delay_ns  = 0.0;       // clock edge to the DAC's charge-equivalent step
  real cmp_delay_ns  = 0.0;       // comparator input crossing to its decision
  real cmp_trip_a    = 0.0;       // current into the comparator node at which it trips
  reg [8*256-1:0] noise_file = 0; // input-referred noise current, one value (A) a clock period
  reg [8*256-1:0] dac_noise_file = 0; // DAC1's current less its level, one value (A) a period

  // BILINEAR BIQUADS
  // y[n] = b0 u[n] + b1 u[n-1] + b2 u[n-2] - a1 y[n-1] - a2 y[n-2]
  real b1_0, b1_1, b1_2, a1_1, a1_2;
  real b2_0, b2_1, b2_2, a2_1, a2_2;

  task automatic biquad(input real gain, input real p1_hz, input real p2_hz,
                        input real z1_hz, input real z2_hz, input real h_s,
                        output real b0, output real b1, output real b2,
                        output real a1, output real a2);
    real p1, p2, z1, z2, k, n0, n1, n2, d0, d1, d2, a0;
    p1 = 2 * PI * p1_hz;
    p2 = 2 * PI * p2_hz;
    z1 = 2 * PI * z1_hz;
    z2 = 2 * PI * z2_hz;
    n0 = gain;
    n1 = gain * (1 / z1 + 1 / z2);
    n2 = gain / (z1 * z2);
    d0 = 1;
    d1 = 1 / p1 + 1 / p2;
    d2 = 1 / (p1 * p2);
    k = 2 / h_s;
    a0 = d0 + d1 * k + d2 * k * k;
    b0 = (n0 + n1 * k + n2 * k * k) / a0;
    b1 = (2 * n0 - 2 * n2 * k * k) / a0;
    b2 = (n0 - n1 * k + n2 * k * k) / a0;
    a1 = (2 * d0 - 2 * d2 * k * k) / a0;
    a2 = (d0 - d1 * k + d2 * k * k) / a0;
  endtask

  // PARAMETER FILE
  logic loaded = 1'b0;
  integer noise_fd = 0;
  integer dac_noise_fd = 0;
  integer fd, code;
  reg [8*32-1:0] name;
  real value;

  initial begin
    if (PARAMS != "") begin
      fd = $fopen(PARAMS, "r");
      if (fd == 0) $fatal(1, "hip_mirror_model: cannot open %s", PARAMS);
      while (!$feof(fd)) begin
        code = $fscanf(fd, "%s ", name);
        if (code != 1) break;
        if (name == "noise_file") begin
          code = $fscanf(fd, "%s\n", noise_file);
          if (code != 1) $fatal(1, "hip_mirror_model: no value for noise_file");
        end else if (name == "dac_noise_file") begin
          code = $fscanf(fd, "%s\n", dac_noise_file);
          if (code != 1) $fatal(1, "hip_mirror_model: no value for dac_noise_file");
        end else begin
          code = $fscanf(fd, "%f\n", value);
          if (code != 1) $fatal(1, "hip_mirror_model: no number for %s", name);
          case (name)
            "period_ns":    period_ns = value;
            "step_ns":      step_ns = value;
            "int1_gain":    int1_gain = value;
            "int1_p1_hz":   int1_p1_hz = value;
            "int1_p2_hz":   int1_p2_hz = value;
            "int1_z1_hz":   int1_z1_hz = value;
            "int1_z2_hz":   int1_z2_hz = value;
            "int2_gain":    int2_gain = value;
            "int2_p1_hz":   int2_p1_hz = value;
            "int2_p2_hz":   int2_p2_hz = value;
            "int2_z1_hz":   int2_z1_hz = value;
            "int2_z2_hz":   int2_z2_hz = value;
            "dac1_p_a":     dac1_p_a = value;
            "dac1_n_a":     dac1_n_a = value;
            "dac2_p_a":     dac2_p_a = value;
            "dac2_n_a":     dac2_n_a = value;
            "dac_delay_ns": dac_delay_ns = value;
            "cmp_delay_ns": cmp_delay_ns = value;
            "cmp_trip_a":   cmp_trip_a = value;
            "noise_seed":   ;  // printed by the bench that wrote noise_file
            "dac_noise_seed": ;  // printed by the bench that wrote dac_noise_file
            default: $fatal(1, "hip_mirror_model: unknown parameter %s", name);
          endcase
        end
      end
      $fclose(fd);
    end
    if (cmp_delay_ns < 0 || cmp_delay_ns > 10 * step_ns)
      $fatal(1, "hip_mirror_model: cmp_delay_ns %f outside 0 to 10 steps", cmp_delay_ns);
    if (dac_delay_ns < 0 || dac_delay_ns >= period_ns)
      $fatal(1, "hip_mirror_model: dac_delay_ns %f outside the period", dac_delay_ns);
    biquad(int1_gain, int1_p1_hz, int1_p2_hz, int1_z1_hz, int1_z2_hz, step_ns * 1e-9,
           b1_0, b1_1, b1_2, a1_1, a1_2);
    biquad(int2_gain, int2_p1_hz, int2_p2_hz, int2_z1_hz, int2_z2_hz, step_ns * 1e-9,
           b2_0, b2_1, b2_2, a2_1, a2_2);
    ifs_a = (dac1_p_a + dac1_n_a) / 2;
    if (noise_file != 0) begin
      noise_fd = $fopen(noise_file, "r");
      if (noise_fd == 0) $fatal(1, "hip_mirror_model: cannot open %s", noise_file);
    end
    if (dac_noise_file != 0) begin
      dac_noise_fd = $fopen(dac_noise_file, "r");
      if (dac_noise_fd == 0) $fatal(1, "hip_mirror_model: cannot open %s", dac_noise_file);
    end
    loaded = 1'b1;
  end

  // NOISE, HELD FOR A CLOCK PERIOD
  // DAC1's group current carries its shared gate line's noise whichever way it is steered, so
  // that noise adds to DAC1's level and multiplies the bit.
  real noise_a = 0.0;
  real dac_noise_a = 0.0;

  // LOOP STATE
  // u1: differential current into INT1 (in_p less in_n); y1: INT1's output, out_p's sink less
  // out_n's, which draws that much from INT2's in_p; u2: differential current into INT2;
  // y2: current INT2 delivers into the comparator node.
  real u1 [0:2] = '{0.0, 0.0, 0.0};
  real y1 [0:2] = '{0.0, 0.0, 0.0};
  real u2 [0:2] = '{0.0, 0.0, 0.0};
  real y2 [0:2] = '{0.0, 0.0, 0.0};
  real y2_history [0:15];
  real t_history [0:15];
  integer newest = 0;

  logic bit_dac = 1'b0;         // bit at the DAC after its switch
  logic bit_before = 1'b0;      // bit before the last switch
  real t_switch = -1.0;         // time of the last DAC switch (ns)

  // Differential DAC feedback for a bit: DAC1 sinks from in_p when bit = 1; DAC2 is crossed
  // and sinks from INT2's in_n when bit = 1.
  function automatic real dac1(input logic b);
    return b ? -(dac1_p_a + dac_noise_a) : dac1_n_a + dac_noise_a;
  endfunction
  function automatic real dac2(input logic b);
    return b ? dac2_n_a : -dac2_p_a;
  endfunction

  // STATE UPDATE
  // Steps fall midway between clock-aligned instants, so no step coincides with a clock edge.
  // The DAC term of a step is its charge over the step divided by the step, which places the
  // switch inside the step exactly.
  real t_now, share, d1, d2;
  integer k;

  initial begin
    for (k = 0; k < 16; k++) begin
      y2_history[k] = 0.0;
      t_history[k] = -1.0e9;
    end
    wait (loaded);
    #(step_ns / 2);
    forever begin
      t_now = $realtime;
      if (t_switch >= t_now)
        share = 0.0;
      else if (t_switch > t_now - step_ns)
        share = (t_now - t_switch) / step_ns;
      else
        share = 1.0;
      d1 = share * dac1(bit_dac) + (1 - share) * dac1(bit_before);
      d2 = share * dac2(bit_dac) + (1 - share) * dac2(bit_before);

      u1[2] = u1[1]; u1[1] = u1[0];
      y1[2] = y1[1]; y1[1] = y1[0];
      u2[2] = u2[1]; u2[1] = u2[0];
      y2[2] = y2[1]; y2[1] = y2[0];

      u1[0] = iin_a + noise_a + d1;
      y1[0] = b1_0 * u1[0] + b1_1 * u1[1] + b1_2 * u1[2] - a1_1 * y1[1] - a1_2 * y1[2];
      u2[0] = -y1[0] + d2;
      y2[0] = b2_0 * u2[0] + b2_1 * u2[1] + b2_2 * u2[2] - a2_1 * y2[1] - a2_2 * y2[2];

      newest = (newest + 1) % 16;
      y2_history[newest] = y2[0];
      t_history[newest] = t_now;
      #(step_ns);
    end
  end

  // QUANTIZER
  // The comparator output at the edge is its input cmp_delay_ns before it; a current into the
  // node above the trip current drives the output low, so bit = 1 follows a negative y2.
  real t_decide, y2_decide, t_a, t_b;
  integer i, j;
  logic decision;

  always @(posedge clk) begin
    t_decide = $realtime - cmp_delay_ns;
    y2_decide = y2_history[newest];
    for (i = 0; i < 15; i++) begin
      j = (newest - i + 16) % 16;
      k = (newest - i + 15) % 16;
      t_b = t_history[j];
      t_a = t_history[k];
      if (t_a <= t_decide && t_decide <= t_b)
        y2_decide = y2_history[k] + (y2_history[j] - y2_history[k]) * (t_decide - t_a) / (t_b - t_a);
    end
    decision = (y2_decide < cmp_trip_a);

    bit_before = bit_dac;
    bit_dac = decision;
    t_switch = $realtime + dac_delay_ns;
    dout <= #1 decision;

    if (noise_fd != 0) begin
      code = $fscanf(noise_fd, "%f\n", noise_a);
      if (code != 1) $fatal(1, "hip_mirror_model: %s ran out", noise_file);
    end
    if (dac_noise_fd != 0) begin
      code = $fscanf(dac_noise_fd, "%f\n", dac_noise_a);
      if (code != 1) $fatal(1, "hip_mirror_model: %s ran out", dac_noise_file);
    end
  end

endmodule
