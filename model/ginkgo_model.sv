// Ginkgo analog real-number model

`timescale 1ns/1ps

module ginkgo_model (
  input  logic       clk,
  input  real        vinp, vinn,
  input  real        slope_p, slope_n,
  input  logic       sample, drv_on, rst_top, cmp_en, cmp_cal,
  input  logic [3:0] h_p, h_n,
  input  logic [1:0] cs_p, cs_n,
  input  logic [2:0] m_p, m_n,
  input  logic [2:0] l_p, l_n,
  input  logic       dmy_p, dmy_n,
  input  logic [4:0] cc_p, cc_n,
  input  logic       mid_cm_p, mid_lo_p, mid_hi_p, low_lo_p, low_hi_p,
  input  logic       mid_cm_n, mid_lo_n, mid_hi_n, low_lo_n, low_hi_n,
  input  logic [4:0] ft_p, ft_n,
  output logic       comp);

  localparam int P = 0, N = 1;
  localparam int GROUPS = 13, BITS_CC = 5, LEVELS = 9;
  localparam real BOLTZMANN = 1.380649e-23;

  // Plate groups: H9 H8 H7 H6 SA SB on TOP, M5 M4 M3 on MID, L2 L1 L0 D on LOW
  localparam int SA = 4, SB = 5;
  int group_units [GROUPS] = '{8, 4, 2, 1, 1, 1, 4, 2, 1, 4, 2, 1, 1};
  int cc_units [BITS_CC] = '{1, 2, 4, 8, 16};

  // Operating point
  real vref = 1.6, vcm = 0.8, temp_c = 27.0;

  // Capacitors: one value per unit, fringe to each plate group, bridges, parasitics to ground
  real unit_c [2][GROUPS][8];
  real fringe_c [2][GROUPS];
  real cc_unit_c [2][BITS_CC][16];
  real cc_fringe_c [2][BITS_CC];
  real cc_plate_c [2][BITS_CC];
  real cc_pair_c [2][BITS_CC][BITS_CC];
  real c_bu [2], c_p2 [2], c_bl [2], c_pbl [2], c_tl [2];
  real c_top [2], c_p1 [2], c_plow [2];
  real cross_c [2][3][GROUPS];

  // Fine offset trim on TOP: a binary bank on node X, one bridge unit from X into TOP, and
  // the parasitic of X. X is reset with TOP, so it enters TOP as a series capacitance and
  // a share of the bank's plate charge.
  int fine_units [BITS_CC] = '{1, 2, 4, 8, 16};
  real fine_unit_c [2][BITS_CC][16];
  real fine_bridge_c [2], fine_x_c [2];
  real fine_series [2], fine_table [2][32];

  // Switch junctions against level on MID and LOW, one point every 0.2 V from 0 V
  real level_step = 0.2;
  real mid_reset_c [LEVELS], low_reset_c [LEVELS];
  real cc_on_c [LEVELS], cc_off_c [LEVELS];

  // Tracking lag of the sampling switch against input level, H groups and C_S
  real lag_h_ns [LEVELS], lag_s_ns [LEVELS];

  // Comparator, one offset for both modes and the noise of each
  real offset_v = 0.0, noise_v = 0.0, noise_cal_v = 0.0;

  // Noise switches and seeds. The seeds are public to Verilator, because Verilator 5.046 takes
  // the seed of $dist_normal for an output alone and made a seed that no other block reads a
  // local starting at zero on every call, so every comparator draw came out the same.
  bit  comparator_noise_on = 1, ktc_noise_on = 1;
  int  comparator_seed /* verilator public_flat_rw */ = 1;
  int  ktc_seed /* verilator public_flat_rw */ = 2;

  // Calibration bypass: C_C held at mid-scale, or at a given code of each side
  bit  hold_cc_mid = 0, hold_cc_given = 0;
  logic [4:0] given_cc [2] = '{5'd16, 5'd16};

  // Node voltages, the charges of floating nodes, and which nodes float
  real v_top [2], v_mid [2], v_low [2];
  real q_top [2], q_mid [2], q_low [2];
  bit  float_top [2], float_mid [2], float_low [2];
  logic [4:0] cc_code [2];
  real held_h [2], held_s [2];
  bit  stale [2];
  int  decisions = 0, shorted_resets = 0, floating_cc_changes = 0, solves = 0, iterations = 0;

  // Sums kept by prepare(): group and bit totals, each node's linear capacitance,
  // and the MID switch curve of the present C_C code with its charge from 0 V
  real group_total [2][GROUPS];
  real cc_total [2][BITS_CC];
  real c_upper [2], c_lower [2];
  real linear_top [2], linear_mid [2], linear_low [2], base_top [2], base_mid [2];
  real weight [2][3][GROUPS];
  real tracked_h [2][3], tracked_s [2][3];
  real upper_table [2][3][64], middle_table [2][3][8], lower_table [2][3][16];
  real mid_curve_c [2][LEVELS], mid_curve_q [2][LEVELS];
  real low_curve_q [LEVELS];

  // Charge that the plates hold on each node, C times the plate level
  real plates_top [2], plates_mid [2], plates_low [2];

  // Design values, replaced by extracted ones from a parameter file
  task automatic set_design_values;
    real unit, cc_mim, residue;
    unit = 130e-15;
    cc_mim = 5.15e-15;
    residue = 2.15e-15;
    for (int side = 0; side < 2; side++) begin
      for (int group = 0; group < GROUPS; group++) begin
        for (int index = 0; index < 8; index++)
          unit_c[side][group][index] = (group == SA || group == SB) ? unit / 2 : unit;
        fringe_c[side][group] = 0.0;
        for (int node = 0; node < 3; node++)
          cross_c[side][node][group] = 0.0;
      end
      for (int bit_index = 0; bit_index < BITS_CC; bit_index++) begin
        for (int index = 0; index < 16; index++)
          cc_unit_c[side][bit_index][index] = cc_mim;
        cc_fringe_c[side][bit_index] = 0.0;
        cc_plate_c[side][bit_index] = 0.0;
        for (int other = 0; other < BITS_CC; other++)
          cc_pair_c[side][bit_index][other] = 0.0;
      end
      c_top[side] = 0.0;
      c_p1[side] = 0.0;
      c_plow[side] = 0.0;
      c_p2[side] = 0.0;
      c_pbl[side] = 0.0;
      c_tl[side] = 0.0;
      for (int bit_index = 0; bit_index < BITS_CC; bit_index++)
        for (int index = 0; index < 16; index++)
          fine_unit_c[side][bit_index][index] = cc_mim;
      fine_bridge_c[side] = cc_mim;
      fine_x_c[side] = 5e-15;

      // C_BL = (8C + C_P,LOW) / 7 and C_BU = (8C + C_P1 + C_C at code 16) / 7 - C_P2
      c_bl[side] = (8 * unit + c_plow[side]) / 7;
      c_bu[side] = (8 * unit + c_p1[side] + 16 * cc_mim + 15 * residue) / 7 - c_p2[side];
    end
    for (int k = 0; k < LEVELS; k++) begin
      mid_reset_c[k] = 0.0;
      low_reset_c[k] = 0.0;
      cc_on_c[k] = 0.0;
      cc_off_c[k] = residue;
      lag_h_ns[k] = 0.0;
      lag_s_ns[k] = 0.0;
    end
  endtask

  // Indices within their extents
  function automatic bit in_range(input int first, second, third, input int first_extent, second_extent, third_extent);
    in_range = first >= 0 && first < first_extent && second >= 0 && second < second_extent
             && third >= 0 && third < third_extent;
  endfunction

  // Set one named value, with up to three indices. Icarus cannot take a case on a
  // string, so the names are compared one by one.
  function automatic bit set_parameter(input string name, input int i, j, k, input real value);
    set_parameter = 1;
    if (name == "vref" && in_range(i, j, k, 1, 1, 1))
      vref = value;
    else if (name == "vcm" && in_range(i, j, k, 1, 1, 1))
      vcm = value;
    else if (name == "temp_c" && in_range(i, j, k, 1, 1, 1))
      temp_c = value;
    else if (name == "offset_v" && in_range(i, j, k, 1, 1, 1))
      offset_v = value;
    else if (name == "noise_v" && in_range(i, j, k, 1, 1, 1))
      noise_v = value;
    else if (name == "noise_cal_v" && in_range(i, j, k, 1, 1, 1))
      noise_cal_v = value;
    else if (name == "comparator_seed" && in_range(i, j, k, 1, 1, 1))
      comparator_seed = $rtoi(value);
    else if (name == "ktc_seed" && in_range(i, j, k, 1, 1, 1))
      ktc_seed = $rtoi(value);
    else if (name == "unit_c" && in_range(i, j, k, 2, GROUPS, 8))
      unit_c[i][j][k] = value;
    else if (name == "fringe_c" && in_range(i, j, k, 2, GROUPS, 1))
      fringe_c[i][j] = value;
    else if (name == "cc_unit_c" && in_range(i, j, k, 2, BITS_CC, 16))
      cc_unit_c[i][j][k] = value;
    else if (name == "cc_fringe_c" && in_range(i, j, k, 2, BITS_CC, 1))
      cc_fringe_c[i][j] = value;
    else if (name == "cc_plate_c" && in_range(i, j, k, 2, BITS_CC, 1))
      cc_plate_c[i][j] = value;
    else if (name == "cc_pair_c" && in_range(i, j, k, 2, BITS_CC, BITS_CC))
      cc_pair_c[i][j][k] = value;
    else if (name == "c_bu" && in_range(i, j, k, 2, 1, 1))
      c_bu[i] = value;
    else if (name == "c_bl" && in_range(i, j, k, 2, 1, 1))
      c_bl[i] = value;
    else if (name == "c_p2" && in_range(i, j, k, 2, 1, 1))
      c_p2[i] = value;
    else if (name == "c_pbl" && in_range(i, j, k, 2, 1, 1))
      c_pbl[i] = value;
    else if (name == "c_tl" && in_range(i, j, k, 2, 1, 1))
      c_tl[i] = value;
    else if (name == "cross_c" && in_range(i, j, k, 2, 3, GROUPS))
      cross_c[i][j][k] = value;
    else if (name == "c_top" && in_range(i, j, k, 2, 1, 1))
      c_top[i] = value;
    else if (name == "c_p1" && in_range(i, j, k, 2, 1, 1))
      c_p1[i] = value;
    else if (name == "c_plow" && in_range(i, j, k, 2, 1, 1))
      c_plow[i] = value;
    else if (name == "fine_unit_c" && in_range(i, j, k, 2, BITS_CC, 16))
      fine_unit_c[i][j][k] = value;
    else if (name == "fine_bridge_c" && in_range(i, j, k, 2, 1, 1))
      fine_bridge_c[i] = value;
    else if (name == "fine_x_c" && in_range(i, j, k, 2, 1, 1))
      fine_x_c[i] = value;
    else if (name == "mid_reset_c" && in_range(i, j, k, LEVELS, 1, 1))
      mid_reset_c[i] = value;
    else if (name == "low_reset_c" && in_range(i, j, k, LEVELS, 1, 1))
      low_reset_c[i] = value;
    else if (name == "cc_on_c" && in_range(i, j, k, LEVELS, 1, 1))
      cc_on_c[i] = value;
    else if (name == "cc_off_c" && in_range(i, j, k, LEVELS, 1, 1))
      cc_off_c[i] = value;
    else if (name == "lag_h_ns" && in_range(i, j, k, LEVELS, 1, 1))
      lag_h_ns[i] = value;
    else if (name == "lag_s_ns" && in_range(i, j, k, LEVELS, 1, 1))
      lag_s_ns[i] = value;
    else
      set_parameter = 0;
  endfunction

  // Read the values of one corner and seed from +parameters=FILE, one a line as NAME I J K VALUE
  // with unused indices 0. Without the file the model keeps its design values.
  task automatic load_parameters;
    string path, name;
    int file, i, j, k, fields, count;
    real value;
    if (!$value$plusargs("parameters=%s", path))
      return;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ginkgo_model: error: cannot read the parameter file %s", path);
    count = 0;
    fields = $fscanf(file, "%s %d %d %d %f\n", name, i, j, k, value);
    while (fields == 5) begin
      if (!set_parameter(name, i, j, k, value))
        $fatal(1, "ginkgo_model: error: %s line %0d: no parameter %s [%0d][%0d][%0d]", path, count + 1, name, i, j, k);
      count++;
      fields = $fscanf(file, "%s %d %d %d %f\n", name, i, j, k, value);
    end

    // Stop on a line that does not parse, rather than run with part of the file
    if (!$feof(file))
      $fatal(1, "ginkgo_model: error: %s line %0d does not read as NAME I J K VALUE", path, count + 1);
    $fclose(file);
    $display("ginkgo_model: read %0d parameters from %s", count, path);
  endtask

  // Node of a plate group: 0 TOP, 1 MID, 2 LOW
  function automatic int group_node(input int group);
    group_node = (group <= SB) ? 0 : (group <= 8) ? 1 : 2;
  endfunction

  // Curves are linear between points and flat beyond their ends
  function automatic real curve_at(input real low_value, input real high_value, input real fraction);
    curve_at = low_value + fraction * (high_value - low_value);
  endfunction

  function automatic int segment(input real x);
    segment = (x <= 0.0) ? 0 : $rtoi(x / level_step);
    if (segment > LEVELS - 2)
      segment = LEVELS - 2;
  endfunction

  function automatic real fraction_of(input real x, input int k);
    fraction_of = x / level_step - k;
    if (fraction_of < 0.0)
      fraction_of = 0.0;
    if (fraction_of > 1.0)
      fraction_of = 1.0;
  endfunction

  function automatic real lag_h(input real x);
    int k;
    k = segment(x);
    lag_h = curve_at(lag_h_ns[k], lag_h_ns[k + 1], fraction_of(x, k));
  endfunction

  function automatic real lag_s(input real x);
    int k;
    k = segment(x);
    lag_s = curve_at(lag_s_ns[k], lag_s_ns[k + 1], fraction_of(x, k));
  endfunction

  // Switch capacitance of MID and LOW at a level, and its charge from 0 V
  function automatic real mid_switch_c(input int side, input real x);
    int k;
    k = segment(x);
    mid_switch_c = curve_at(mid_curve_c[side][k], mid_curve_c[side][k + 1], fraction_of(x, k));
  endfunction

  function automatic real low_switch_c(input real x);
    int k;
    k = segment(x);
    low_switch_c = curve_at(low_reset_c[k], low_reset_c[k + 1], fraction_of(x, k));
  endfunction

  function automatic real mid_switch_q(input int side, input real x);
    int k;
    real f, first, last;
    k = segment(x);
    f = fraction_of(x, k);
    first = mid_curve_c[side][k];
    last = mid_curve_c[side][k + 1];
    mid_switch_q = mid_curve_q[side][k] + level_step * f * (first + f * (last - first) / 2);
    if (x < 0.0)
      mid_switch_q = x * first;
    else if (x > (LEVELS - 1) * level_step)
      mid_switch_q = mid_switch_q + (x - (LEVELS - 1) * level_step) * last;
  endfunction

  function automatic real low_switch_q(input real x);
    int k;
    real f, first, last;
    k = segment(x);
    f = fraction_of(x, k);
    first = low_reset_c[k];
    last = low_reset_c[k + 1];
    low_switch_q = low_curve_q[k] + level_step * f * (first + f * (last - first) / 2);
    if (x < 0.0)
      low_switch_q = x * first;
    else if (x > (LEVELS - 1) * level_step)
      low_switch_q = low_switch_q + (x - (LEVELS - 1) * level_step) * last;
  endfunction

  // Charge and capacitance of the switches of MID and LOW at a level, in one lookup
  task automatic mid_switch(input int side, input real x, output real charge, output real capacitance);
    int k;
    real f, first, last;
    k = segment(x);
    f = fraction_of(x, k);
    first = mid_curve_c[side][k];
    last = mid_curve_c[side][k + 1];
    capacitance = first + f * (last - first);
    charge = mid_curve_q[side][k] + level_step * f * (first + f * (last - first) / 2);
    if (x < 0.0)
      charge = x * first;
    else if (x > (LEVELS - 1) * level_step)
      charge = charge + (x - (LEVELS - 1) * level_step) * last;
  endtask

  task automatic low_switch(input real x, output real charge, output real capacitance);
    int k;
    real f, first, last;
    k = segment(x);
    f = fraction_of(x, k);
    first = low_reset_c[k];
    last = low_reset_c[k + 1];
    capacitance = first + f * (last - first);
    charge = low_curve_q[k] + level_step * f * (first + f * (last - first) / 2);
    if (x < 0.0)
      charge = x * first;
    else if (x > (LEVELS - 1) * level_step)
      charge = charge + (x - (LEVELS - 1) * level_step) * last;
  endtask

  // Sum the units of each group and bit, the weight of each plate group on each node, and
  // the plate charge of every pattern
  task automatic prepare_plates(input int side);
    for (int group = 0; group < GROUPS; group++) begin
      group_total[side][group] = fringe_c[side][group];
      for (int index = 0; index < group_units[group]; index++)
        group_total[side][group] += unit_c[side][group][index];
    end
    for (int bit_index = 0; bit_index < BITS_CC; bit_index++) begin
      cc_total[side][bit_index] = cc_fringe_c[side][bit_index];
      for (int index = 0; index < cc_units[bit_index]; index++)
        cc_total[side][bit_index] += cc_unit_c[side][bit_index][index];
    end

    c_upper[side] = c_bu[side] + c_p2[side];
    c_lower[side] = c_bl[side] + c_pbl[side];
    base_top[side] = c_top[side] + c_upper[side] + c_tl[side];
    base_mid[side] = c_p1[side] + c_upper[side] + c_lower[side];
    linear_low[side] = c_plow[side] + c_lower[side] + c_tl[side];
    for (int group = 0; group < GROUPS; group++) begin
      for (int node = 0; node < 3; node++)
        weight[side][node][group] = cross_c[side][node][group] + (group_node(group) == node ? group_total[side][group] : 0.0);
      base_top[side] += weight[side][0][group];
      base_mid[side] += weight[side][1][group];
      linear_low[side] += weight[side][2][group];
    end
    // X holds the bank, the bridge and its parasitic; TOP sees the bridge in series with the
    // rest of X, and the bank's plate charge through the bridge's share of X
    begin
      real bank, x_total;
      bank = 0.0;
      for (int bit_index = 0; bit_index < BITS_CC; bit_index++)
        for (int index = 0; index < fine_units[bit_index]; index++)
          bank += fine_unit_c[side][bit_index][index];
      x_total = bank + fine_bridge_c[side] + fine_x_c[side];
      fine_series[side] = fine_bridge_c[side] * (x_total - fine_bridge_c[side]) / x_total;
      for (int code = 0; code < 32; code++) begin
        fine_table[side][code] = 0.0;
        for (int bit_index = 0; bit_index < BITS_CC; bit_index++)
          if (code[bit_index])
            for (int index = 0; index < fine_units[bit_index]; index++)
              fine_table[side][code] += vref * fine_unit_c[side][bit_index][index] * fine_bridge_c[side] / x_total;
      end
    end
    base_top[side] += fine_series[side];
    linear_top[side] = base_top[side];
    tracked_h[side][0] = weight[side][0][0] + weight[side][0][1] + weight[side][0][2] + weight[side][0][3];
    tracked_h[side][1] = weight[side][1][0] + weight[side][1][1] + weight[side][1][2] + weight[side][1][3];
    tracked_h[side][2] = weight[side][2][0] + weight[side][2][1] + weight[side][2][2] + weight[side][2][3];
    tracked_s[side][0] = weight[side][0][4] + weight[side][0][5];
    tracked_s[side][1] = weight[side][1][4] + weight[side][1][5];
    tracked_s[side][2] = weight[side][2][4] + weight[side][2][5];

    // Plate charge of every pattern of each bit group, C times VREF, H and C_S, M, then L and the dummy
    for (int node = 0; node < 3; node++) begin
      for (int pattern = 0; pattern < 64; pattern++) begin
        upper_table[side][node][pattern] = 0.0;
        for (int group = 0; group <= SB; group++)
          if (pattern[5 - group])
            upper_table[side][node][pattern] += vref * weight[side][node][group];
      end
      for (int pattern = 0; pattern < 8; pattern++) begin
        middle_table[side][node][pattern] = 0.0;
        for (int group = 6; group <= 8; group++)
          if (pattern[8 - group])
            middle_table[side][node][pattern] += vref * weight[side][node][group];
      end
      for (int pattern = 0; pattern < 16; pattern++) begin
        lower_table[side][node][pattern] = 0.0;
        for (int group = 9; group < GROUPS; group++)
          if (pattern[12 - group])
            lower_table[side][node][pattern] += vref * weight[side][node][group];
      end
    end
  endtask

  // Linear capacitance of MID and its switch curve at the present C_C code: an on bit puts
  // its units from MID to ground, an off bit its plate and switch
  task automatic prepare_side(input int side);
    linear_mid[side] = base_mid[side];
    for (int bit_index = 0; bit_index < BITS_CC; bit_index++)
      linear_mid[side] += cc_code[side][bit_index] ? cc_total[side][bit_index] : cc_plate_c[side][bit_index];

    // Wiring between the plates of two bits joins MID to ground when one bit is on and the other off
    for (int first = 0; first < BITS_CC; first++)
      for (int second = first + 1; second < BITS_CC; second++)
        if (cc_code[side][first] != cc_code[side][second])
          linear_mid[side] += cc_pair_c[side][first][second];
    for (int k = 0; k < LEVELS; k++) begin
      mid_curve_c[side][k] = mid_reset_c[k];
      for (int bit_index = 0; bit_index < BITS_CC; bit_index++)
        mid_curve_c[side][k] += cc_units[bit_index] * (cc_code[side][bit_index] ? cc_on_c[k] : cc_off_c[k]);
    end
    mid_curve_q[side][0] = 0.0;
    for (int k = 1; k < LEVELS; k++)
      mid_curve_q[side][k] = mid_curve_q[side][k - 1] + (mid_curve_c[side][k - 1] + mid_curve_c[side][k]) / 2 * level_step;
  endtask

  task automatic prepare;
    prepare_plates(P);
    prepare_plates(N);
    prepare_side(P);
    prepare_side(N);
    low_curve_q[0] = 0.0;
    for (int k = 1; k < LEVELS; k++)
      low_curve_q[k] = low_curve_q[k - 1] + (low_reset_c[k - 1] + low_reset_c[k]) / 2 * level_step;
  endtask

  // Charge of each node: the sum over its capacitors of C (V_node - V_other)
  function automatic real charge_top(input int side);
    charge_top = linear_top[side] * v_top[side] - plates_top[side] - c_upper[side] * v_mid[side]
               - c_tl[side] * v_low[side];
  endfunction

  function automatic real charge_mid(input int side);
    charge_mid = linear_mid[side] * v_mid[side] - plates_mid[side] - c_upper[side] * v_top[side]
               - c_lower[side] * v_low[side] + mid_switch_q(side, v_mid[side]);
  endfunction

  function automatic real charge_low(input int side);
    charge_low = linear_low[side] * v_low[side] - plates_low[side] - c_lower[side] * v_mid[side]
               - c_tl[side] * v_top[side] + low_switch_q(v_low[side]);
  endfunction

  // Solve the floating nodes for their charges, Newton steps on the three coupled nodes
  task automatic settle(input int side);
    real residual_top, residual_mid, residual_low, diagonal_top, diagonal_mid, diagonal_low;
    real upper, lower, across, factor, pivot_mid, pivot_low, coupling, rhs_mid, rhs_low;
    real step_top, step_mid, step_low, largest, switch_charge, switch_capacitance;
    stale[side] = 0;
    if (!(float_top[side] || float_mid[side] || float_low[side]))
      return;
    solves++;
    upper = (float_top[side] && float_mid[side]) ? c_upper[side] : 0.0;
    lower = (float_mid[side] && float_low[side]) ? c_lower[side] : 0.0;
    across = (float_top[side] && float_low[side]) ? c_tl[side] : 0.0;
    diagonal_top = float_top[side] ? linear_top[side] : 1.0;
    for (int iteration = 0; iteration < 30; iteration++) begin
      iterations++;
      residual_top = 0.0;
      residual_mid = 0.0;
      residual_low = 0.0;
      diagonal_mid = 1.0;
      diagonal_low = 1.0;
      if (float_top[side])
        residual_top = q_top[side] - linear_top[side] * v_top[side] + plates_top[side]
                     + c_upper[side] * v_mid[side] + c_tl[side] * v_low[side];
      if (float_mid[side]) begin
        mid_switch(side, v_mid[side], switch_charge, switch_capacitance);
        residual_mid = q_mid[side] - linear_mid[side] * v_mid[side] + plates_mid[side]
                     + c_upper[side] * v_top[side] + c_lower[side] * v_low[side] - switch_charge;
        diagonal_mid = linear_mid[side] + switch_capacitance;
      end
      if (float_low[side]) begin
        low_switch(v_low[side], switch_charge, switch_capacitance);
        residual_low = q_low[side] - linear_low[side] * v_low[side] + plates_low[side]
                     + c_lower[side] * v_mid[side] + c_tl[side] * v_top[side] - switch_charge;
        diagonal_low = linear_low[side] + switch_capacitance;
      end

      // Eliminate TOP, then MID, from the symmetric system with -upper, -lower, -across off the diagonal
      factor = upper / diagonal_top;
      pivot_mid = diagonal_mid - factor * upper;
      coupling = lower + factor * across;
      rhs_mid = residual_mid + factor * residual_top;
      pivot_low = diagonal_low - across * across / diagonal_top - coupling * coupling / pivot_mid;
      rhs_low = residual_low + across * residual_top / diagonal_top + coupling * rhs_mid / pivot_mid;
      step_low = rhs_low / pivot_low;
      step_mid = (rhs_mid + coupling * step_low) / pivot_mid;
      step_top = (residual_top + upper * step_mid + across * step_low) / diagonal_top;

      v_top[side] += step_top;
      v_mid[side] += step_mid;
      v_low[side] += step_low;
      largest = (step_top < 0.0 ? -step_top : step_top) + (step_mid < 0.0 ? -step_mid : step_mid)
              + (step_low < 0.0 ? -step_low : step_low);

      // A Newton step under 1 mV leaves an error near C'/2C times its square, under 1e-8 V
      if (largest < 1e-3)
        return;
    end
    $display("ginkgo_model: error: side %0d did not settle, last step %g V", side, largest);
  endtask

  // Gaussian draws from the integer generators, 1e-6 resolution
  function automatic real comparator_draw();
    comparator_draw = $dist_normal(comparator_seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real ktc_draw();
    ktc_draw = $dist_normal(ktc_seed, 0, 1000000) / 1.0e6;
  endfunction

  // kT/C noise charge of a node that a reset releases
  function automatic real ktc_charge(input real capacitance);
    ktc_charge = ktc_noise_on ? $sqrt(BOLTZMANN * (temp_c + 273.15) * capacitance) * ktc_draw() : 0.0;
  endfunction

  // Plate charges on each node, C times the level of each driven plate; the drivers sit on
  // VREF and VSS, and the lines run H9 first and the dummy last
  task automatic drive_plates(input int side, input logic [12:0] lines, input bit upper, input logic [4:0] fine);
    logic [5:0] high;
    if ($isunknown(lines))
      lines = 13'b0;
    if ($isunknown(fine))
      fine = 5'b0;
    high = upper ? lines[12:7] : 6'b0;
    plates_top[side] = upper_table[side][0][high] + middle_table[side][0][lines[6:4]] + lower_table[side][0][lines[3:0]]
                     + fine_table[side][fine];
    plates_mid[side] = upper_table[side][1][high] + middle_table[side][1][lines[6:4]] + lower_table[side][1][lines[3:0]];
    plates_low[side] = upper_table[side][2][high] + middle_table[side][2][lines[6:4]] + lower_table[side][2][lines[3:0]];
  endtask

  // H and C_S hold the input while the drivers are off, lagging it while SAMPLE is high
  task automatic track_plates(input int side, input real level, input real slope);
    if (sample === 1'b1) begin
      held_h[side] = level - slope * lag_h(level) * 1e-9;
      held_s[side] = level - slope * lag_s(level) * 1e-9;
    end
    plates_top[side] += held_h[side] * tracked_h[side][0] + held_s[side] * tracked_s[side][0];
    plates_mid[side] += held_h[side] * tracked_h[side][1] + held_s[side] * tracked_s[side][1];
    plates_low[side] += held_h[side] * tracked_h[side][2] + held_s[side] * tracked_s[side][2];
  endtask

  // Apply the lines of one side: open resets, close resets, C_C, plates, then solve
  task automatic update(input int side);
    logic [12:0] lines;
    logic [4:0] code, fine;
    logic mid_cm, mid_lo, mid_hi, low_lo, low_hi;
    bit hold_top, hold_mid, hold_low;
    real level, slope;
    if (side == P) begin
      {lines, code, fine} = {h_p, cs_p, m_p, l_p, dmy_p, cc_p, ft_p};
      {mid_cm, mid_lo, mid_hi, low_lo, low_hi} = {mid_cm_p, mid_lo_p, mid_hi_p, low_lo_p, low_hi_p};
      level = vinp;
      slope = slope_p;
    end else begin
      {lines, code, fine} = {h_n, cs_n, m_n, l_n, dmy_n, cc_n, ft_n};
      {mid_cm, mid_lo, mid_hi, low_lo, low_hi} = {mid_cm_n, mid_lo_n, mid_hi_n, low_lo_n, low_hi_n};
      level = vinn;
      slope = slope_n;
    end
    if (hold_cc_mid)
      code = 5'b10000;
    else if (hold_cc_given)
      code = given_cc[side];
    hold_top = (rst_top === 1'b1);
    hold_mid = (mid_cm === 1'b1) || (mid_lo === 1'b1) || (mid_hi === 1'b1);
    hold_low = (low_lo === 1'b1) || (low_hi === 1'b1);
    if ((mid_cm === 1'b1) + (mid_lo === 1'b1) + (mid_hi === 1'b1) > 1 || (low_lo === 1'b1) + (low_hi === 1'b1) > 1)
      shorted_resets++;

    // Open resets: a node keeps the charge it held, plus its kT/C noise
    if (stale[side] && ((!hold_mid && !float_mid[side]) || (!hold_low && !float_low[side])
                        || (!hold_top && !float_top[side]) || (code !== cc_code[side] && float_mid[side])))
      settle(side);
    if (!hold_mid && !float_mid[side]) begin
      q_mid[side] = charge_mid(side) + ktc_charge(linear_mid[side] + mid_switch_c(side, v_mid[side]));
      float_mid[side] = 1;
    end
    if (!hold_low && !float_low[side]) begin
      q_low[side] = charge_low(side) + ktc_charge(linear_low[side] + low_switch_c(v_low[side]));
      float_low[side] = 1;
    end
    if (!hold_top && !float_top[side]) begin
      q_top[side] = charge_top(side) + ktc_charge(linear_top[side]);
      float_top[side] = 1;
    end

    // Close resets
    if (hold_top) begin
      float_top[side] = 0;
      v_top[side] = vcm;
    end
    if (hold_mid) begin
      float_mid[side] = 0;
      v_mid[side] = (mid_cm === 1'b1) ? vcm : (mid_hi === 1'b1) ? vref : 0.0;
    end
    if (hold_low) begin
      float_low[side] = 0;
      v_low[side] = (low_hi === 1'b1) ? vref : 0.0;
    end

    // Switch C_C: an off bit joins its grounded plate to MID, an on bit takes it away.
    // The controller changes C_C only while MID is reset, so a change on a floating MID
    // is counted, and its switch junction charge is left out.
    if (code !== cc_code[side]) begin
      if (float_mid[side])
        for (int bit_index = 0; bit_index < BITS_CC; bit_index++)
          if (code[bit_index] !== cc_code[side][bit_index]) begin
            floating_cc_changes++;
            q_mid[side] -= (code[bit_index] ? cc_plate_c[side][bit_index] : cc_total[side][bit_index]) * v_mid[side];
          end
      cc_code[side] = code;
      prepare_side(side);
    end

    // Move the plates, drivers on VREF and VSS
    drive_plates(side, lines, drv_on === 1'b1, fine);
    if (drv_on !== 1'b1)
      track_plates(side, level, slope);
    stale[side] = 1;
  endtask

  // Step of TOP when the plates of one side move from one pattern to another, with TOP,
  // MID and LOW released from the levels of a conversion's sampling phase
  task automatic pattern_step(input int side, input logic [12:0] first, input logic [12:0] second,
                              output real step);
    v_top[side] = vcm;
    v_mid[side] = vcm;
    v_low[side] = (side == P) ? vref : 0.0;
    drive_plates(side, first, 1, 5'b0);
    float_top[side] = 1;
    float_mid[side] = 1;
    float_low[side] = 1;
    q_top[side] = charge_top(side);
    q_mid[side] = charge_mid(side);
    q_low[side] = charge_low(side);
    drive_plates(side, second, 1, 5'b0);
    settle(side);
    step = v_top[side] - vcm;
  endtask

  // Weight error of bits 5 to 0 against bit 6 at a C_C code, in the conversion's
  // condition and without noise
  task automatic conversion_weight_error(input int side, input logic [4:0] code, output real error_lsb);
    real saved [9];
    bit saved_float [3];
    logic [4:0] saved_code;
    logic [12:0] held, up, down, bit6;
    real step_up, step_down, step_bit6;
    if (stale[side])
      settle(side);
    saved = '{v_top[side], v_mid[side], v_low[side], q_top[side], q_mid[side], q_low[side],
              plates_top[side], plates_mid[side], plates_low[side]};
    saved_float = '{float_top[side], float_mid[side], float_low[side]};
    saved_code = cc_code[side];
    cc_code[side] = code;
    prepare_side(side);

    // Plates H9 H8 H7 H6 SA SB M5 M4 M3 L2 L1 L0 D, C_S at 10, the 32 LSB held
    held = (side == P) ? 13'b0000_10_011_111_1 : 13'b0000_10_100_000_0;
    up = {held[12:7], 6'b111111, held[0]};
    down = {held[12:7], 6'b000000, held[0]};
    bit6 = held | 13'b0001_00_000_000_0;
    pattern_step(side, held, up, step_up);
    pattern_step(side, held, down, step_down);
    pattern_step(side, held, bit6, step_bit6);
    error_lsb = 64 * (step_up - step_down) / step_bit6 - 63;

    v_top[side] = saved[0];
    v_mid[side] = saved[1];
    v_low[side] = saved[2];
    q_top[side] = saved[3];
    q_mid[side] = saved[4];
    q_low[side] = saved[5];
    plates_top[side] = saved[6];
    plates_mid[side] = saved[7];
    plates_low[side] = saved[8];
    float_top[side] = saved_float[0];
    float_mid[side] = saved_float[1];
    float_low[side] = saved_float[2];
    cc_code[side] = saved_code;
    prepare_side(side);
  endtask

  // Follow the lines 1 ps after they change, so that every line of an edge has moved,
  // and the input while the sampling switches are on
  bit scheduled = 0;

  always @(h_p or cs_p or m_p or l_p or dmy_p or cc_p or mid_cm_p or mid_lo_p or mid_hi_p or low_lo_p or low_hi_p
           or h_n or cs_n or m_n or l_n or dmy_n or cc_n or mid_cm_n or mid_lo_n or mid_hi_n or low_lo_n or low_hi_n
           or ft_p or ft_n or sample or drv_on or rst_top or vinp or vinn or hold_cc_mid or hold_cc_given)
    if (!scheduled) begin
      scheduled = 1;
      #0.001;
      scheduled = 0;
      update(P);
      update(N);
    end

  // Decide in the low half of an enabled cycle; the latch holds until the next decision
  always @(negedge clk)
    if (cmp_en === 1'b1) begin
      if (stale[P])
        settle(P);
      if (stale[N])
        settle(N);
      comp <= (v_top[P] - v_top[N] + (comparator_noise_on ? (cmp_cal ? noise_cal_v : noise_v) * comparator_draw() : 0.0))
              > offset_v;
      decisions++;
    end

  // Start from the design values, then the parameter file
  initial begin
    set_design_values();
    load_parameters();
    comp = 1'b0;
    for (int side = 0; side < 2; side++) begin
      cc_code[side] = 5'b10000;
      v_top[side] = 0.0;
      v_mid[side] = 0.0;
      v_low[side] = 0.0;
      q_top[side] = 0.0;
      q_mid[side] = 0.0;
      q_low[side] = 0.0;
      float_top[side] = 1;
      float_mid[side] = 1;
      float_low[side] = 1;
      held_h[side] = 0.0;
      held_s[side] = 0.0;
      stale[side] = 0;
      plates_top[side] = 0.0;
      plates_mid[side] = 0.0;
      plates_low[side] = 0.0;
    end
    prepare();
  end

endmodule
