// Corner parameters of the real-number model and the tables it interpolates.
`timescale 1ns / 1fs
package tq_model_pkg;

  localparam int MAX_POINTS = 64;
  localparam int BANDS = 32;
  localparam int TRIM_CODES = 32;

  // CORNER
  real vdd, fref_hz, temp_c;
  real window_lo, window_hi;
  real clamp_lo, clamp_hi;

  // OSCILLATOR
  int  osc_points;
  real osc_vtune [MAX_POINTS];
  real osc_table [BANDS][MAX_POINTS];
  real osc_tc_per_k, osc_start_s;
  real band_settle_s = 4e-9;      // base bias and switched plates after a band change

  // TRIM PULL
  int  table_trim;                // trim code of the band table
  int  trim_points;
  int  trim_code [TRIM_CODES];
  real trim_hz [TRIM_CODES];      // one band at vdd/2 at each code

  // FILTER AND HOLD
  real hold_v, hold_tau_s;
  real r1, c1, c2, r3, c3;

  // PUMP AND PFD
  int  cp_points;
  real cp_vout [MAX_POINTS];
  real cp_iup [MAX_POINTS];
  real cp_idn [MAX_POINTS];
  real cp_ioff [MAX_POINTS];
  int  lead_points, charge_curves;
  real cp_lead [MAX_POINTS];
  real charge_vout [8];
  real charge [8][MAX_POINTS];
  real pfd_reset_s, div_delay_s;

  // DIVIDER DELAY BY MODULUS
  int  div_points;
  int  div_modulus [32];
  real div_modulus_delay [32];     // oscillator crossing to div at each measured modulus

  // READER
  // tq/logicbench.py writes one line a key: the key, the count of values, then the values.
  int  load_errors;
  real values [MAX_POINTS];       // the list being read

  function automatic void fail_load(string text);
    $display("model parameters: %s", text);
    load_errors++;
  endfunction

  task automatic load(input string path);
    int fd, count, status;
    string key;
    real value;
    load_errors = 0;
    charge_curves = 0;
    trim_points = 0;
    table_trim = -1;
    div_points = 0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      fail_load({"cannot open ", path});
      return;
    end
    while (!$feof(fd)) begin
      status = $fscanf(fd, "%s %d", key, count);
      if (status != 2) break;
      if (count < 1 || count > MAX_POINTS) begin
        fail_load({"bad count for ", key});
        break;
      end
      for (int i = 0; i < count; i++) begin
        if ($fscanf(fd, "%f", value) != 1) fail_load({"short list for ", key});
        values[i] = value;
      end
      store(key, count);
    end
    $fclose(fd);
    check_loaded();
  endtask

  function automatic void store(string key, int count);
    int index;
    string digits;
    if (key == "vdd") vdd = values[0];
    else if (key == "fref_hz") fref_hz = values[0];
    else if (key == "temp_c") temp_c = values[0];
    else if (key == "window_v") begin window_lo = values[0]; window_hi = values[1]; end
    else if (key == "vtune_clamp_v") begin clamp_lo = values[0]; clamp_hi = values[1]; end
    else if (key == "osc_vtune_v") begin
      osc_points = count;
      for (int i = 0; i < count; i++) osc_vtune[i] = values[i];
    end
    else if (key.substr(0, 8) == "osc_band_") begin
      digits = key.substr(9, 10);
      index = digits.atoi();
      if (count != osc_points) fail_load({"band table length for ", key});
      for (int i = 0; i < count; i++) osc_table[index][i] = values[i];
    end
    else if (key == "osc_table_trim_code") table_trim = int'(values[0]);
    else if (key == "osc_trim_code") begin
      if (count > TRIM_CODES) fail_load("more trim codes than the register has");
      else begin
        trim_points = count;
        for (int i = 0; i < count; i++) trim_code[i] = int'(values[i]);
      end
    end
    else if (key == "osc_trim_hz") begin
      if (count != trim_points) fail_load("trim list length for osc_trim_hz");
      else for (int i = 0; i < count; i++) trim_hz[i] = values[i];
    end
    else if (key == "osc_tc_per_k") osc_tc_per_k = values[0];
    else if (key == "osc_start_s") osc_start_s = values[0];
    else if (key == "hold_v") hold_v = values[0];
    else if (key == "hold_tau_s") hold_tau_s = values[0];
    else if (key == "lf_r1_ohm") r1 = values[0];
    else if (key == "lf_c1_f") c1 = values[0];
    else if (key == "lf_c2_f") c2 = values[0];
    else if (key == "lf_r3_ohm") r3 = values[0];
    else if (key == "lf_c3_f") c3 = values[0];
    else if (key == "cp_vout_v") begin
      cp_points = count;
      for (int i = 0; i < count; i++) cp_vout[i] = values[i];
    end
    else if (key == "cp_iup_a") for (int i = 0; i < count; i++) cp_iup[i] = values[i];
    else if (key == "cp_idn_a") for (int i = 0; i < count; i++) cp_idn[i] = values[i];
    else if (key == "cp_ioff_a") for (int i = 0; i < count; i++) cp_ioff[i] = values[i];
    else if (key == "cp_lead_s") begin
      lead_points = count;
      for (int i = 0; i < count; i++) cp_lead[i] = values[i];
    end
    else if (key == "cp_charge_vout_v") begin
      charge_curves = count;
      for (int i = 0; i < count; i++) charge_vout[i] = values[i];
    end
    else if (key.substr(0, 11) == "cp_charge_c_") begin
      digits = key.substr(12, key.len() - 1);
      index = digits.atoi();
      if (count != lead_points) fail_load({"charge curve length for ", key});
      for (int i = 0; i < count; i++) charge[index][i] = values[i];
    end
    else if (key == "pfd_reset_s") pfd_reset_s = values[0];
    else if (key == "div_delay_s") div_delay_s = values[0];
    else if (key == "div_modulus") begin
      if (count > 32) fail_load("more moduli than the chain has");
      else begin
        div_points = count;
        for (int i = 0; i < count; i++) div_modulus[i] = int'(values[i]);
      end
    end
    else if (key == "div_modulus_delay_s") begin
      if (count != div_points) fail_load("delay list length for div_modulus_delay_s");
      else for (int i = 0; i < count; i++) div_modulus_delay[i] = values[i];
    end
    else fail_load({"unknown key ", key});
  endfunction

  function automatic void check_loaded();
    if (fref_hz <= 0 || vdd <= 0) fail_load("no corner");
    if (osc_points < 9) fail_load("fewer than 9 tuning voltages");
    if (cp_points < 5) fail_load("fewer than 5 pump voltages");
    if (charge_curves < 3 || lead_points < 2) fail_load("no charge curves");
    if (r1 <= 0 || c1 <= 0 || c2 <= 0 || r3 <= 0 || c3 <= 0 || hold_tau_s <= 0) fail_load("filter incomplete");
    for (int b = 0; b < BANDS; b++)
      if (osc_table[b][0] <= 0) fail_load($sformatf("band %0d missing", b));
    check_trim();
    check_divider();
  endfunction

  function automatic void check_divider();
    bit [3:0] states = 4'b0;
    for (int i = 0; i < div_points; i++) begin
      if (div_modulus_delay[i] <= 0) fail_load("divider delay missing");
      states[div_modulus[i] & 3] = 1'b1;
    end
    if (states != 4'b1111) fail_load("the divider delays miss a state of p1 and p0");
  endfunction

  function automatic void check_trim();
    bit table_found = 1'b0;
    if (trim_points < 2) begin
      fail_load("no trim table");
      return;
    end
    if (trim_code[0] != 0 || trim_code[trim_points - 1] != TRIM_CODES - 1)
      fail_load("trim codes do not run from 0 to 31");
    for (int i = 0; i < trim_points; i++) begin
      if (i > 0 && trim_code[i] <= trim_code[i - 1]) fail_load("trim codes not rising");
      if (trim_hz[i] <= 0) fail_load("trim frequency missing");
      if (trim_code[i] == table_trim) table_found = 1'b1;
    end
    if (!table_found) fail_load("the band table's trim code is not among the trim codes");
  endfunction

  // INTERPOLATION
  // Linear between points, so the local slope is the table's own. The pump's currents hold their
  // end values beyond the table, and the clamp keeps vtune inside the oscillator's table.
  function automatic real osc_freq(int band, real v);
    int i;
    real w;
    i = 0;
    while (i < osc_points - 2 && v > osc_vtune[i + 1]) i++;
    w = (v - osc_vtune[i]) / (osc_vtune[i + 1] - osc_vtune[i]);
    return osc_table[band][i] + w * (osc_table[band][i + 1] - osc_table[band][i]);
  endfunction

  // Each trim code adds its own capacitance to the tank, so its pull is taken as a change of
  // 1 / f^2, interpolated between the measured codes, and applies to every band and tuning voltage.
  function automatic real trim_inverse_square(real code);
    int i;
    real w, x0, x1;
    i = 0;
    while (i < trim_points - 2 && code > real'(trim_code[i + 1])) i++;
    w = (code - real'(trim_code[i])) / real'(trim_code[i + 1] - trim_code[i]);
    x0 = 1.0 / (trim_hz[i] * trim_hz[i]);
    x1 = 1.0 / (trim_hz[i + 1] * trim_hz[i + 1]);
    return x0 + w * (x1 - x0);
  endfunction

  function automatic real trimmed(real f, int code);
    real added;
    added = trim_inverse_square(real'(code)) - trim_inverse_square(real'(table_trim));
    return f / $sqrt(1.0 + f * f * added);
  endfunction

  // A modulus that was not measured takes the nearest measured one with the same p1 and p0,
  // because the bits above them move the edge by well under 0.1 ps.
  function automatic real div_delay_at(int modulus);
    int best;
    best = -1;
    for (int i = 0; i < div_points; i++) begin
      if (div_modulus[i] == modulus) return div_modulus_delay[i];
      if ((div_modulus[i] & 3) == (modulus & 3) &&
          (best < 0 || (div_modulus[i] - modulus) ** 2 < (div_modulus[best] - modulus) ** 2))
        best = i;
    end
    return best < 0 ? div_delay_s : div_modulus_delay[best];
  endfunction

  // which: 0 up, 1 down, 2 offset
  function automatic real pump_current(int which, real v);
    int i;
    real w, y0, y1;
    i = 0;
    if (v <= cp_vout[0]) v = cp_vout[0];
    if (v >= cp_vout[cp_points - 1]) v = cp_vout[cp_points - 1];
    while (i < cp_points - 2 && v > cp_vout[i + 1]) i++;
    w = (v - cp_vout[i]) / (cp_vout[i + 1] - cp_vout[i]);
    case (which)
      0: begin y0 = cp_iup[i]; y1 = cp_iup[i + 1]; end
      1: begin y0 = cp_idn[i]; y1 = cp_idn[i + 1]; end
      default: begin y0 = cp_ioff[i]; y1 = cp_ioff[i + 1]; end
    endcase
    return y0 + w * (y1 - y0);
  endfunction

  function automatic real iup(real v);
    return pump_current(0, v);
  endfunction

  function automatic real idn(real v);
    return pump_current(1, v);
  endfunction

  function automatic real ioff(real v);
    return pump_current(2, v);
  endfunction

  function automatic real curve_at(int k, real lead);
    int i;
    real w;
    i = 0;
    while (i < lead_points - 2 && lead > cp_lead[i + 1]) i++;
    w = (lead - cp_lead[i]) / (cp_lead[i + 1] - cp_lead[i]);
    return charge[k][i] + w * (charge[k][i + 1] - charge[k][i]);
  endfunction

  // Net charge of one reference cycle, Ioff included, at a lead of REF ahead of DIV. Outside
  // the measured leads the curve goes on with the pump's own current.
  function automatic real cycle_charge(real lead, real v);
    int k;
    real w, lead_in, q0, q1, extra;
    lead_in = lead;
    extra = 0.0;
    if (lead > cp_lead[lead_points - 1]) begin
      lead_in = cp_lead[lead_points - 1];
      extra = iup(v) * (lead - lead_in);
    end else if (lead < cp_lead[0]) begin
      lead_in = cp_lead[0];
      extra = idn(v) * (lead - lead_in);
    end
    if (v <= charge_vout[0]) return curve_at(0, lead_in) + extra;
    if (v >= charge_vout[charge_curves - 1]) return curve_at(charge_curves - 1, lead_in) + extra;
    k = 0;
    while (k < charge_curves - 2 && v > charge_vout[k + 1]) k++;
    w = (v - charge_vout[k]) / (charge_vout[k + 1] - charge_vout[k]);
    q0 = curve_at(k, lead_in);
    q1 = curve_at(k + 1, lead_in);
    return q0 + w * (q1 - q0) + extra;
  endfunction

  // $realtime is copied to a variable before any arithmetic, because Verilator rounds it to whole
  // time units inside a longer expression.
  function automatic real now_s();
    real ns;
    ns = $realtime;
    return ns * 1e-9;
  endfunction

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // CHANNELS
  function automatic real channel_osc_hz(int nint, int frac);
    return 2.0 * fref_hz * (real'(nint) + real'(frac) / 1048576.0);
  endfunction

endpackage
