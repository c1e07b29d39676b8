// Real-number model of the TROVA analog core
`timescale 1ns / 1ps

// While SAMPLE is high TOP_P follows the source through the source resistance
// and the sampling gate, with a time constant that depends on its voltage. We
// keep the charge of each top plate from the instant it is let go: the gate
// leaves the tracked voltage on TOP_P with its own error, the tie leaves VREF
// on TOP_N, and after that only the bottom plates and the leakage of the off
// switches move charge. At each CMPCLK rising edge the plate voltages are
// solved from their charge with the plates' capacitance against voltage, and
// the comparator decides on their difference less its trip point at the common
// mode of the moment, plus Gaussian noise. Every block figure comes from a
// parameter file that the model bench writes from its own runs at one corner
// (+trova_analog=FILE). Without one the blocks are ideal. The noise is an
// estimate: ngspice has no periodic noise analysis, so its sigma comes from
// .noise of the comparator frozen where its latch lets go.
module trova_analog (
  input  real        vin,
  input  real        vref,
  input  logic       sample,
  input  logic       tie,
  input  logic       cmp_clk,
  input  logic [6:0] p_dn,
  input  logic [7:0] n_dn,
  output logic       cmp
);

  // Unit counts as drawn: P_DN[i] and N_DN[i] switch 2^i units between VREF
  // and VSS. The P array's never-switched capacitor has its bottom plate on VSS,
  // so only the 127 switched units hold charge against VREF; its own count
  // (p_fixed) comes from the parameter file
  localparam int P_SWITCHED_UNITS = 127;
  localparam int N_UNITS = 255;

  // Comparator regeneration and the latch, CMPCLK rising to CMP
  localparam real DECIDE_NS = 5.0;

  // Longest tracking step. Each step is the exact exponential towards a source
  // held over it, so only the change of tau within the step is neglected. With
  // tau of 10 ns or more that moves the held TOP_P by under 0.01 LSB against
  // steps of 0.1 ns, for a fifth of the run time.
  localparam real TRACK_STEP_NS = 0.5;

  // Tables against voltage, or against the input's voltage
  localparam int ROWS = 128;
  localparam int CAP_P = 0;
  localparam int CAP_N = 1;
  localparam int SAMPLING_ERROR = 2;
  localparam int TIE_ERROR = 3;
  localparam int TRIP = 4;
  localparam int NOISE = 5;
  localparam int GATE_R = 6;
  localparam int PLATE_R = 7;
  localparam int TRACK_C = 8;
  localparam int CURVES = 9;
  localparam int GRID = 128;
  localparam int TAU_POINTS = 512;

  // Block figures, ideal until a parameter file is read: 256 units on each
  // plate, TOP_P equal to the source, no leakage, no sampling error, no trip
  // point and no noise
  real unit_f = 1.0;
  int  p_fixed = 128;
  real r_source = 1000.0;
  int  seed = 1;
  int  rows [CURVES] = '{0, 0, 0, 0, 0, 0, 0, 0, 0};
  real xs [CURVES][ROWS];
  real ys [CURVES][ROWS];
  real charge [2][ROWS];
  // leakage tables of each plate (CAP_P, CAP_N) against pin and plate voltage
  int  leak_points = 0;
  real leak_step = 1.0;
  int  leak_pins [2] = '{0, 0};
  real leak_pin [2][GRID];
  real leak [2][GRID][GRID];
  real tau_ns [TAU_POINTS];
  real tau_start;
  real tau_step;
  bit  trace = 1'b0;

  real     v_sampled;
  real     v_track;
  real     v_source;
  realtime t_track;
  bit      plate_held = 1'b0;
  real     v_p;
  real     v_n;
  real     q_p;
  real     q_n;
  bit      p_floating = 1'b0;
  bit      n_floating = 1'b0;
  realtime t_leak = 0.0;
  real     v_pin = 0.0;
  real     v_cm;
  real     v_trip;
  real     v_noise;

  // Piecewise-linear interpolation in one table, flat beyond its ends
  function automatic real interpolate(input int curve, input real x);
    int last;
    last = rows[curve] - 1;
    if (last < 0) return 0.0;
    if (x <= xs[curve][0]) return ys[curve][0];
    for (int i = 1; i <= last; i++)
      if (x <= xs[curve][i])
        return ys[curve][i - 1] + (ys[curve][i] - ys[curve][i - 1]) * (x - xs[curve][i - 1])
               / (xs[curve][i] - xs[curve][i - 1]);
    return ys[curve][last];
  endfunction

  // Ideal plate: its array and one unit of parasitic
  function automatic real ideal_capacitance(input int side);
    return (side == CAP_P ? P_SWITCHED_UNITS + p_fixed + 1.0 : N_UNITS + 1.0) * unit_f;
  endfunction

  // Capacitance of a top plate against voltage, C(V)
  function automatic real capacitance(input int side, input real v);
    if (rows[side] == 0) return ideal_capacitance(side);
    return interpolate(side, v);
  endfunction

  // Charge of a top plate against VSS, Q(V) = integral of C(v) dv from 0 V
  function automatic real plate_charge(input int side, input real v);
    int   last;
    real  below, slope, width;
    last = rows[side] - 1;
    if (last < 0) return ideal_capacitance(side) * v;
    if (v <= xs[side][0]) return charge[side][0] + ys[side][0] * (v - xs[side][0]);
    for (int i = 1; i <= last; i++)
      if (v <= xs[side][i]) begin
        slope = (ys[side][i] - ys[side][i - 1]) / (xs[side][i] - xs[side][i - 1]);
        width = v - xs[side][i - 1];
        return charge[side][i - 1] + ys[side][i - 1] * width + slope * width * width / 2.0;
      end
    return charge[side][last] + ys[side][last] * (v - xs[side][last]);
  endfunction

  // Plate voltage from its charge, Q(V) = q by Newton's method
  function automatic real plate_voltage(input int side, input real q, input real guess);
    real v, step;
    v = guess;
    for (int i = 0; i < 12; i++) begin
      step = (plate_charge(side, v) - q) / capacitance(side, v);
      v = v - step;
    end
    if (step > 1.0e-9 || step < -1.0e-9) $fatal(1, "trova_analog: no plate voltage for charge %g", q);
    return v;
  endfunction

  // Time constant of TOP_P in ns, from its table on an even grid of plate voltage
  function automatic real time_constant(input real v);
    real x;
    int  i;
    x = (v - tau_start) / tau_step;
    x = x < 0.0 ? 0.0 : (x > TAU_POINTS - 1.001 ? TAU_POINTS - 1.001 : x);
    i = int'($floor(x));
    return tau_ns[i] + (x - i) * (tau_ns[i + 1] - tau_ns[i]);
  endfunction

  // Tracking from t_track to now on the source held since then
  task automatic track(input realtime now);
    real span, step;
    span = now - t_track;
    while (span > 0.0) begin
      step = span < TRACK_STEP_NS ? span : TRACK_STEP_NS;
      v_track = v_source + (v_track - v_source) * $exp(-step / time_constant(v_track)); // dV/dt = (V_S - V)/tau(V)
      span = span - step;
    end
    t_track = now;
  endtask

  // Leakage into a held plate through the off gate and its replica (TOP_P and
  // TOP_N) or the tie (TOP_N), bilinear in V_IN (a table of rising pin
  // voltages) and the plate's voltage (a grid of leak_step)
  function automatic real leakage(input int side, input real pin, input real plate);
    real x, y, fx, fy;
    int  i, j;
    if (leak_pins[side] < 2 || leak_points < 2) return 0.0;
    i = 0;
    while (i < leak_pins[side] - 2 && pin > leak_pin[side][i + 1]) i++;
    fx = (pin - leak_pin[side][i]) / (leak_pin[side][i + 1] - leak_pin[side][i]);
    fx = fx < 0.0 ? 0.0 : (fx > 1.0 ? 1.0 : fx);
    y = plate / leak_step;
    y = y < 0.0 ? 0.0 : (y > leak_points - 1.001 ? leak_points - 1.001 : y);
    j = int'($floor(y));
    fy = y - j;
    return (1.0 - fx) * ((1.0 - fy) * leak[side][i][j] + fy * leak[side][i][j + 1])
           + fx * ((1.0 - fy) * leak[side][i + 1][j] + fy * leak[side][i + 1][j + 1]);
  endfunction

  // Charge leaked into each floating plate since the last event, with the pin
  // and plate voltages that held over that time
  task automatic leak_until(input realtime now);
    if (p_floating) q_p = q_p + leakage(CAP_P, v_pin, v_p) * (now - t_leak) * 1.0e-9;  // dq_P/dt = I_P(V_IN, V_P)
    if (n_floating) q_n = q_n + leakage(CAP_N, v_pin, v_n) * (now - t_leak) * 1.0e-9;  // dq_N/dt = I_N(V_IN, V_N)
    t_leak = now;
    v_pin = vin;
  endtask

  // Floating plates' voltages from their charge as the bottom plates stand. A
  // bottom plate pulled to VSS leaves its capacitor's charge against VREF, so
  // that Q(V) = q + V_REF (C_switched - sum of the pulled C_i) (monotonic switching)
  task automatic solve_plates();
    real held_p, held_n;
    held_p = P_SWITCHED_UNITS;
    for (int i = 0; i < 7; i++) if (p_dn[i]) held_p -= 2 ** i;
    held_n = N_UNITS;
    for (int i = 0; i < 8; i++) if (n_dn[i]) held_n -= 2 ** i;
    if (p_floating) v_p = plate_voltage(CAP_P, q_p + held_p * unit_f * vref, v_p);
    if (n_floating) v_n = plate_voltage(CAP_N, q_n + held_n * unit_f * vref, v_n);
  endtask

  // One leakage point of a plate: pin voltages come in rising order, each with
  // its points on the plate's grid
  task automatic add_leak(input int side, input real pin, input int point, input real amps);
    int last;
    last = leak_pins[side] - 1;
    if (last < 0 || pin != leak_pin[side][last]) begin
      if (last >= 0 && pin < leak_pin[side][last])
        $fatal(1, "trova_analog: leakage pin voltage %g is not in rising order", pin);
      if (last >= GRID - 1) $fatal(1, "trova_analog: more than %0d leakage pin voltages", GRID);
      last++;
      leak_pin[side][last] = pin;
      leak_pins[side] = last + 1;
    end
    if (point < 0 || point >= leak_points) $fatal(1, "trova_analog: leakage point %0d is off the grid", point);
    leak[side][last][point] = amps;
  endtask

  task automatic add_row(input int curve, input real x, input real y);
    if (rows[curve] >= ROWS) $fatal(1, "trova_analog: more than %0d rows in table %0d", ROWS, curve);
    if (rows[curve] > 0 && x <= xs[curve][rows[curve] - 1])
      $fatal(1, "trova_analog: table %0d is not in rising order at %g", curve, x);
    xs[curve][rows[curve]] = x;
    ys[curve][rows[curve]] = y;
    rows[curve]++;
  endtask

  // Parameter file: one keyword a line, then its numbers
  task automatic load(input string path);
    int file;
    int count;
    int expected;
    int j;
    logic [8*16-1:0] key;
    real a, b, c, d;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "trova_analog: cannot open %s", path);
    while ($fscanf(file, "%s", key) == 1) begin
      case (key)
        "unit":      begin expected = 1; count = $fscanf(file, "%f", unit_f); end
        "seed":      begin expected = 1; count = $fscanf(file, "%d", seed); end
        "source":    begin expected = 1; count = $fscanf(file, "%f", r_source); end
        "tracking": begin
          expected = 4;
          count = $fscanf(file, "%f %f %f %f", a, b, c, d);
          add_row(GATE_R, a, b);
          add_row(PLATE_R, a, c);
          add_row(TRACK_C, a, d);
        end
        "p_fixed":   begin expected = 1; count = $fscanf(file, "%d", p_fixed); end
        "leak_grid": begin
          expected = 2;
          count = $fscanf(file, "%d %f", leak_points, leak_step);
          if (leak_points > GRID || leak_points < 2) $fatal(1, "trova_analog: leakage grid of %0d points", leak_points);
        end
        "leak_p":   begin expected = 3; count = $fscanf(file, "%f %d %f", a, j, b); add_leak(CAP_P, a, j, b); end
        "leak_n":   begin expected = 3; count = $fscanf(file, "%f %d %f", a, j, b); add_leak(CAP_N, a, j, b); end
        "cap_p":    begin expected = 2; count = $fscanf(file, "%f %f", a, b); add_row(CAP_P, a, b); end
        "cap_n":    begin expected = 2; count = $fscanf(file, "%f %f", a, b); add_row(CAP_N, a, b); end
        "trip":     begin expected = 2; count = $fscanf(file, "%f %f", a, b); add_row(TRIP, a, b); end
        "noise":    begin expected = 2; count = $fscanf(file, "%f %f", a, b); add_row(NOISE, a, b); end
        "sampling": begin
          expected = 3;
          count = $fscanf(file, "%f %f %f", a, b, c);
          add_row(SAMPLING_ERROR, a, b);
          add_row(TIE_ERROR, a, c);
        end
        default: $fatal(1, "trova_analog: unknown keyword %0s in %s", key, path);
      endcase
      if (count != expected) $fatal(1, "trova_analog: bad numbers after %0s in %s", key, path);
    end
    $fclose(file);
  endtask

  initial begin
    string path;
    if ($value$plusargs("trova_analog=%s", path)) load(path);
    trace = $test$plusargs("trova_analog_trace");
    for (int side = CAP_P; side <= CAP_N; side++) begin
      charge[side][0] = ys[side][0] * xs[side][0];
      for (int i = 1; i < rows[side]; i++)
        charge[side][i] = charge[side][i - 1] + (ys[side][i] + ys[side][i - 1]) / 2.0 * (xs[side][i] - xs[side][i - 1]);
    end
    if (rows[GATE_R] > 0) begin
      if (rows[GATE_R] < 2) $fatal(1, "trova_analog: one tracking row");
      if (r_source < 0.0) $fatal(1, "trova_analog: source resistance %g", r_source);
      for (int i = 0; i < rows[TRACK_C]; i++)
        if (ys[GATE_R][i] < 0.0 || ys[PLATE_R][i] < 0.0 || ys[TRACK_C][i] <= 0.0)
          $fatal(1, "trova_analog: tracking row at %g V is not two resistances and a capacitance", xs[TRACK_C][i]);
      tau_start = xs[GATE_R][0];
      tau_step = (xs[GATE_R][rows[GATE_R] - 1] - tau_start) / (TAU_POINTS - 1);
      // The bottom plates reach VREF through their drivers, so the tracking
      // current also crosses the array's own series resistance. The charge that
      // the gate leaves on TOP_P lags the source through all three resistances.
      for (int i = 0; i < TAU_POINTS; i++) begin
        real v, r;
        v = tau_start + i * tau_step;
        r = r_source + interpolate(GATE_R, v) + interpolate(PLATE_R, v);        // R = R_S + R_gate(V) + R_plate(V)
        tau_ns[i] = r * interpolate(TRACK_C, v) * 1.0e9;                         // tau = R C(V)
      end
    end
    cmp = 1'b0;
  end

  // Tracking from the plate's voltage as its bottom plates return to VREF, or
  // from VSS the first time
  always @(posedge sample) begin
    leak_until($realtime);
    p_floating = 1'b0;
    v_track = plate_held ? plate_voltage(CAP_P, q_p + P_SWITCHED_UNITS * unit_f * vref, v_p) : 0.0;
    v_source = vin;
    t_track = $realtime;
  end

  always @(vin) if (sample === 1'b1 && rows[GATE_R] > 0) begin
    track($realtime);
    v_source = vin;
  end

  // Sampling: each plate keeps its charge from the instant it is let go, with
  // every switched bottom plate on VREF. Without a tracking table TOP_P is the
  // source itself.
  always @(negedge sample) begin
    leak_until($realtime);
    if (rows[GATE_R] > 0) track($realtime);
    else v_track = vin;
    v_sampled = v_track + interpolate(SAMPLING_ERROR, v_track);               // V_P = V_track + e(V_track)
    v_p = v_sampled;
    q_p = plate_charge(CAP_P, v_p) - P_SWITCHED_UNITS * unit_f * vref;        // q_P = Q_P(V_P) - C_switched V_REF
    plate_held = 1'b1;
    p_floating = 1'b1;
  end

  always @(posedge tie) begin
    leak_until($realtime);
    n_floating = 1'b0;
  end

  always @(negedge tie) begin
    leak_until($realtime);
    v_n = vref + interpolate(TIE_ERROR, vin);                                 // V_N = V_REF + e_tie(V_IN)
    q_n = plate_charge(CAP_N, v_n) - N_UNITS * unit_f * vref;
    n_floating = 1'b1;
  end

  // The leakage follows the pin and each step of the plates
  always @(vin) leak_until($realtime);

  always @(p_dn or n_dn) begin
    leak_until($realtime);
    solve_plates();
  end

  // Decision on the plates as the bottom plates stand
  always @(posedge cmp_clk) begin
    leak_until($realtime);
    solve_plates();
    v_cm = (v_p + v_n) / 2.0;                                                 // V_cm = (V_P + V_N)/2
    v_trip = interpolate(TRIP, v_cm);
    v_noise = interpolate(NOISE, v_cm) * $dist_normal(seed, 0, 1000000) / 1.0e6;
    cmp <= #(DECIDE_NS) v_p - v_n - v_trip + v_noise > 0.0;                   // CMP = sign(V_P - V_N - V_trip(V_cm) + n)
    if (trace)
      $display("trova_analog %0.3f ns: V_P %0.6f V_N %0.6f trip %0.6f noise %0.6f",
               $realtime, v_p, v_n, v_trip, v_noise);
  end

endmodule
