//------------------------------------------------------------------------------
// tsens_model.sv  real-number model of the tsens converter
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tsens_model #(
  parameter string PARAMETERS = "model.par"   // parameter file written by tsens/model.py
) (
  input  real        TEMP,    // die temperature, degC
  input  real        VDD,     // supply, V
  input  real        VREF,    // reference at the pin, V
  input  logic       EN,
  input  logic [6:0] TRIM,
  output logic       FOUT
);

  localparam int MAX_POINTS = 16;
  localparam int BITS       = 7;

  // quantities tabulated against temperature
  typedef enum int {
    C_TOTAL, EPSILON, R_REF, V_OFFSET, T_RISE, T_FALL, T_PULSE, T_LOGIC, V_DETECT, QUANTITIES
  } quantity_t;

  string names [QUANTITIES] = '{"c_total", "epsilon", "r_ref", "v_offset", "t_rise",
                                "t_fall", "t_pulse", "t_logic", "v_detect"};

  int  points;
  real temp_point [MAX_POINTS];
  real table_ [QUANTITIES][MAX_POINTS];
  real k_base;
  real k_bit [BITS];
  real t_start;
  real vdd_min;
  bit  loaded;

  //----------------------------------------------------------------------------
  // parameter file
  //----------------------------------------------------------------------------
  // Every name must appear exactly once, so a cut or garbled file stops the
  // simulation instead of leaving a parameter at zero.
  initial begin : read_parameters
    int    file;
    int    fields;
    int    seen;
    int    expected;
    bit    known;
    string line;
    string name;
    real   value;
    int    count_temp [MAX_POINTS];
    int    count_table [QUANTITIES][MAX_POINTS];
    int    count_bit [BITS];
    int    count_scalar [4];

    file = $fopen(PARAMETERS, "r");
    if (file == 0)
      $fatal(1, "tsens_model: parameter file %s missing", PARAMETERS);
    if ($fgets(line, file) == 0 || line.substr(0, 0) != "#")
      $fatal(1, "tsens_model: %s does not open with its comment line", PARAMETERS);

    points = 0;
    seen   = 0;
    foreach (count_temp[j]) count_temp[j] = 0;
    foreach (count_bit[b]) count_bit[b] = 0;
    foreach (count_scalar[s]) count_scalar[s] = 0;
    for (int q = 0; q < QUANTITIES; q++)
      for (int j = 0; j < MAX_POINTS; j++) count_table[q][j] = 0;

    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %g\n", name, value);
      if (fields == -1) break;
      if (fields != 2)
        $fatal(1, "tsens_model: %s garbled after %0d values", PARAMETERS, seen);
      seen++;
      known = 1'b0;

      if (name == "points") begin
        points = int'(value);
        count_scalar[0]++;
        known = 1'b1;
      end else if (name == "k_base") begin
        k_base = value;
        count_scalar[1]++;
        known = 1'b1;
      end else if (name == "t_start") begin
        t_start = value;
        count_scalar[2]++;
        known = 1'b1;
      end else if (name == "vdd_min") begin
        vdd_min = value;
        count_scalar[3]++;
        known = 1'b1;
      end

      for (int b = 0; b < BITS; b++)
        if (name == $sformatf("k_bit%0d", b)) begin
          k_bit[b] = value;
          count_bit[b]++;
          known = 1'b1;
        end

      for (int j = 0; j < MAX_POINTS; j++) begin
        if (name == $sformatf("temp_%0d", j)) begin
          temp_point[j] = value;
          count_temp[j]++;
          known = 1'b1;
        end
        for (int q = 0; q < QUANTITIES; q++)
          if (name == $sformatf("%s_%0d", names[q], j)) begin
            table_[q][j] = value;
            count_table[q][j]++;
            known = 1'b1;
          end
      end

      if (!known)
        $fatal(1, "tsens_model: %s has an unknown name %s", PARAMETERS, name);
    end
    $fclose(file);

    // completeness
    if (points < 2 || points > MAX_POINTS)
      $fatal(1, "tsens_model: %s gives %0d temperature points", PARAMETERS, points);
    expected = 4 + BITS + points * (QUANTITIES + 1);
    foreach (count_scalar[s])
      if (count_scalar[s] != 1) $fatal(1, "tsens_model: %s lacks a scalar or repeats one", PARAMETERS);
    foreach (count_bit[b])
      if (count_bit[b] != 1) $fatal(1, "tsens_model: %s lacks k_bit%0d or repeats it", PARAMETERS, b);
    for (int j = 0; j < points; j++) begin
      if (count_temp[j] != 1) $fatal(1, "tsens_model: %s lacks temp_%0d or repeats it", PARAMETERS, j);
      for (int q = 0; q < QUANTITIES; q++)
        if (count_table[q][j] != 1)
          $fatal(1, "tsens_model: %s lacks %s_%0d or repeats it", PARAMETERS, names[q], j);
      if (j > 0 && temp_point[j] <= temp_point[j - 1])
        $fatal(1, "tsens_model: %s temperatures do not rise", PARAMETERS);
    end
    if (seen != expected)
      $fatal(1, "tsens_model: %s holds %0d values, %0d expected", PARAMETERS, seen, expected);

    loaded = 1'b1;
  end

  //----------------------------------------------------------------------------
  // equations
  //----------------------------------------------------------------------------
  // Lagrange polynomial through the tabulated points. TEMP is held to the
  // tabulated range, because the polynomial diverges outside it.
  function automatic real at_temperature(quantity_t quantity, real temp);
    real x;
    real sum;
    real term;
    x = temp < temp_point[0] ? temp_point[0] :
        temp > temp_point[points - 1] ? temp_point[points - 1] : temp;
    sum = 0.0;
    for (int j = 0; j < points; j++) begin
      term = table_[quantity][j];
      for (int m = 0; m < points; m++)
        if (m != j) term = term * (x - temp_point[m]) / (temp_point[j] - temp_point[m]);
      sum = sum + term;
    end
    return sum;
  endfunction

  // k(code), referred to the nominal code
  function automatic real k_code(logic [6:0] code);
    real k;
    k = k_base;
    for (int b = 0; b < BITS; b++)
      if (code[b]) k = k + k_bit[b];
    return k;
  endfunction

  // ramp from the end of a reset to the crossing of V_th, s
  function automatic real ramp_time(real temp, real vref, logic [6:0] code);
    real c_total;
    real epsilon;
    real v_th;
    real v_a;
    real i_ref;
    c_total = at_temperature(C_TOTAL, temp);
    epsilon = at_temperature(EPSILON, temp);
    v_th    = vref;
    v_a     = vref + at_temperature(V_OFFSET, temp);
    i_ref   = v_a / at_temperature(R_REF, temp);
    return c_total * v_th * (1.0 + epsilon) / (k_code(code) * i_ref);
  endfunction

  // reset, from the comparator's output edge to the next ramp, s
  function automatic real reset_time(real temp);
    real t_pulse;
    real t_recovery;
    t_pulse    = at_temperature(T_PULSE, temp);
    t_recovery = at_temperature(T_FALL, temp) + at_temperature(T_LOGIC, temp);
    return t_pulse > t_recovery ? t_pulse : t_recovery;
  endfunction

  //----------------------------------------------------------------------------
  // enable, reference detector and supply
  //----------------------------------------------------------------------------
  logic ready;

  always @(EN or VREF or VDD or TEMP or loaded)
    ready = loaded && EN === 1'b1 && VREF >= at_temperature(V_DETECT, TEMP) && VDD >= vdd_min;

  //----------------------------------------------------------------------------
  // converter
  //----------------------------------------------------------------------------
  // Each period is computed from the conditions at its start. FOUT rises
  // t_rise after the crossing and stays high for t_pulse, and the next ramp
  // starts when the longer of the pulse and the comparator's recovery ends.
  real ramp_ns;
  real rise_ns;
  real pulse_ns;
  real reset_ns;

  always begin : converter
    FOUT = 1'b0;
    wait (ready);
    #(t_start * 1e9);
    forever begin
      ramp_ns  = ramp_time(TEMP, VREF, TRIM) * 1e9;
      rise_ns  = at_temperature(T_RISE, TEMP) * 1e9;
      pulse_ns = at_temperature(T_PULSE, TEMP) * 1e9;
      reset_ns = reset_time(TEMP) * 1e9;
      #(ramp_ns + rise_ns) FOUT = 1'b1;
      #(pulse_ns)          FOUT = 1'b0;
      #(reset_ns - pulse_ns);
    end
  end

  // EN low, a missing reference or a low supply stops the converter at once
  // and holds FOUT low, and the next start waits for the loop again.
  always @(negedge ready) begin
    disable converter;
    FOUT = 1'b0;
  end

endmodule
