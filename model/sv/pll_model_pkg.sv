`include "timescale.svh"

package pll_model_pkg;

  localparam int GRID_MAX = 32;
  localparam int BANDS = 16;
  localparam int CHARGE_LEVELS_MAX = 8;
  localparam real PRECISION_S = `MODEL_PRECISION_S;

  // delays are written in ns, the time unit of every model
  localparam real NS = 1.0e9;

  // vctrl refresh, ring update and bias update intervals
  localparam real FILTER_STEP_S = 100.0e-12;
  localparam real RING_STEP_S = 100.0e-12;
  localparam real BIAS_STEP_S = 1.0e-9;

  // pump tail decay; the fitted share sets its size
  localparam real TAIL_TAU_S = 8.0e-9;

  // a pulse pair's charge correction is delivered over this time after the pair
  localparam real CORRECTION_S = 100.0e-12;

  localparam real WINDOW_LOW_V = 0.55;
  localparam real WINDOW_HIGH_V = 1.15;

  // fitted parameters
  real reference_hz;
  real vdd_v;
  int ring_points;
  real ring_vctrl_v[GRID_MAX];
  real ring_hz[BANDS][GRID_MAX];
  real ring_pole_hz;
  real ring_start_s;
  real bias_vmid_v;
  real bias_start_s;
  real bias_fast_error;
  real bias_slow_tau_s;
  int pump_points;
  real pump_vctrl_v[GRID_MAX];
  real pump_up_a[GRID_MAX];
  real pump_down_a[GRID_MAX];
  real pump_tail_fraction;
  real pump_preset_ohm;
  real pump_leak_a;
  int charge_levels;
  int charge_points[CHARGE_LEVELS_MAX];
  real charge_vctrl_v[CHARGE_LEVELS_MAX];
  real charge_width_s[CHARGE_LEVELS_MAX][GRID_MAX];
  real charge_c[CHARGE_LEVELS_MAX][GRID_MAX];
  real pfd_reset_s;
  real pfd_delay_s;
  real pfd_skew_s;
  real pfd_window_s;
  real divider_latency_s;
  real filter_c1_f;
  real filter_c2_f;
  real filter_c3_f;
  real filter_r2_ohm;
  real filter_r3_ohm;
  real filter_port_f;
  int loaded = 0;

  // assertion counts, one a kind; a bench reads them and says which it expects
  int window_count = 0;
  int band_count = 0;
  int divide_count = 0;
  int overlap_count = 0;

  function automatic int assertion_count();
    return window_count + band_count + divide_count + overlap_count;
  endfunction

  typedef enum int {WINDOW, BAND, DIVIDE, OVERLAP} kind_t;

  function automatic void report(kind_t kind, real time_s, string message);
    case (kind)
      WINDOW: window_count = window_count + 1;
      BAND: band_count = band_count + 1;
      DIVIDE: divide_count = divide_count + 1;
      default: overlap_count = overlap_count + 1;
    endcase
    if (assertion_count() <= 20)
      $display("model assertion at %.6f ns: %s", time_s * NS, message);
  endfunction

  // parameter file

  function automatic real read_value(int fd, string expected);
    string line;
    string name;
    real value;
    int status;
    forever begin
      line = "";
      status = $fgets(line, fd);
      if (status == 0)
        $fatal(1, "model parameters: file ends before %s", expected);
      if (line.len() > 0 && line[0] != "#")
        break;
    end
    status = $sscanf(line, "%s %f", name, value);
    if (status != 2 || name != expected)
      $fatal(1, "model parameters: expected %s, read '%s'", expected, line);
    return value;
  endfunction

  function automatic int read_count(int fd, string expected);
    real value;
    value = read_value(fd, expected);
    if (value < 2.0 || value > GRID_MAX)
      $fatal(1, "model parameters: %s = %g is not a grid size", expected, value);
    return int'(value);
  endfunction

  function automatic void load();
    string path;
    int fd;
    real format;
    if (loaded != 0)
      return;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "model parameters: no +model_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model parameters: cannot open %s", path);
    format = read_value(fd, "format");
    if (format != 2.0)
      $fatal(1, "model parameters: format %g, expected 2", format);
    reference_hz = read_value(fd, "reference_hz");
    vdd_v = read_value(fd, "vdd_v");
    ring_points = read_count(fd, "ring.points");
    for (int i = 0; i < ring_points; i++)
      ring_vctrl_v[i] = read_value(fd, $sformatf("ring.vctrl_v.%0d", i));
    for (int band = 0; band < BANDS; band++)
      for (int i = 0; i < ring_points; i++)
        ring_hz[band][i] = read_value(fd, $sformatf("ring.frequency_hz.%0d.%0d", band, i));
    ring_pole_hz = read_value(fd, "ring.pole_hz");
    ring_start_s = read_value(fd, "ring.start_s");
    bias_vmid_v = read_value(fd, "bias.vmid_v");
    bias_start_s = read_value(fd, "bias.start_s");
    bias_fast_error = read_value(fd, "bias.fast_error");
    bias_slow_tau_s = read_value(fd, "bias.slow_tau_s");
    pump_points = read_count(fd, "pump.points");
    for (int i = 0; i < pump_points; i++)
      pump_vctrl_v[i] = read_value(fd, $sformatf("pump.vctrl_v.%0d", i));
    for (int i = 0; i < pump_points; i++)
      pump_up_a[i] = read_value(fd, $sformatf("pump.up_a.%0d", i));
    for (int i = 0; i < pump_points; i++)
      pump_down_a[i] = read_value(fd, $sformatf("pump.down_a.%0d", i));
    pump_tail_fraction = read_value(fd, "pump.tail_fraction");
    pump_preset_ohm = read_value(fd, "pump.preset_ohm");
    pump_leak_a = read_value(fd, "pump.leak_a");
    charge_levels = read_count(fd, "pump.charge.levels");
    if (charge_levels > CHARGE_LEVELS_MAX)
      $fatal(1, "model parameters: %0d charge levels, at most %0d", charge_levels, CHARGE_LEVELS_MAX);
    for (int j = 0; j < charge_levels; j++)
      charge_points[j] = read_count(fd, $sformatf("pump.charge.points.%0d", j));
    for (int j = 0; j < charge_levels; j++)
      charge_vctrl_v[j] = read_value(fd, $sformatf("pump.charge.vctrl_v.%0d", j));
    for (int j = 0; j < charge_levels; j++)
      for (int k = 0; k < charge_points[j]; k++)
        charge_width_s[j][k] = read_value(fd, $sformatf("pump.charge.width_s.%0d.%0d", j, k));
    for (int j = 0; j < charge_levels; j++)
      for (int k = 0; k < charge_points[j]; k++)
        charge_c[j][k] = read_value(fd, $sformatf("pump.charge.charge_c.%0d.%0d", j, k));
    pfd_reset_s = read_value(fd, "pfd.reset_s");
    pfd_delay_s = read_value(fd, "pfd.delay_s");
    pfd_skew_s = read_value(fd, "pfd.skew_s");
    pfd_window_s = read_value(fd, "pfd.window_s");
    divider_latency_s = read_value(fd, "divider.latency_s");
    filter_c1_f = read_value(fd, "filter.c1_f");
    filter_c2_f = read_value(fd, "filter.c2_f");
    filter_c3_f = read_value(fd, "filter.c3_f");
    filter_r2_ohm = read_value(fd, "filter.r2_ohm");
    filter_r3_ohm = read_value(fd, "filter.r3_ohm");
    filter_port_f = read_value(fd, "filter.port_f");
    if (read_value(fd, "end") != 1.0)
      $fatal(1, "model parameters: bad end line");
    $fclose(fd);
    loaded = 1;
  endfunction

  // tables

  function automatic real ring_table(int band, real vctrl);
    int i;
    real share;
    if (vctrl <= ring_vctrl_v[0])
      return ring_hz[band][0];
    if (vctrl >= ring_vctrl_v[ring_points - 1])
      return ring_hz[band][ring_points - 1];
    i = 0;
    while (vctrl > ring_vctrl_v[i + 1])
      i = i + 1;
    share = (vctrl - ring_vctrl_v[i]) / (ring_vctrl_v[i + 1] - ring_vctrl_v[i]);
    return ring_hz[band][i] + share * (ring_hz[band][i + 1] - ring_hz[band][i]);
  endfunction

  // vctrl at which a band runs at a frequency, within the table
  function automatic real ring_inverse(int band, real frequency);
    int i;
    real share;
    if (frequency <= ring_hz[band][0])
      return ring_vctrl_v[0];
    if (frequency >= ring_hz[band][ring_points - 1])
      return ring_vctrl_v[ring_points - 1];
    i = 0;
    while (frequency > ring_hz[band][i + 1])
      i = i + 1;
    share = (frequency - ring_hz[band][i]) / (ring_hz[band][i + 1] - ring_hz[band][i]);
    return ring_vctrl_v[i] + share * (ring_vctrl_v[i + 1] - ring_vctrl_v[i]);
  endfunction

  function automatic real pump_table(int side, real vout);
    int i;
    real share;
    real low;
    real high;
    if (vout <= pump_vctrl_v[0]) begin
      low = side == 0 ? pump_up_a[0] : pump_down_a[0];
      // the sink runs out of headroom towards ground
      if (side == 1 && pump_vctrl_v[0] > 0.0)
        low = low * (vout > 0.0 ? vout / pump_vctrl_v[0] : 0.0);
      return low;
    end
    if (vout >= pump_vctrl_v[pump_points - 1]) begin
      high = side == 0 ? pump_up_a[pump_points - 1] : pump_down_a[pump_points - 1];
      // the source runs out of headroom towards vdd
      if (side == 0 && vdd_v > pump_vctrl_v[pump_points - 1])
        high = high * (vout < vdd_v ? (vdd_v - vout) / (vdd_v - pump_vctrl_v[pump_points - 1]) : 0.0);
      return high;
    end
    i = 0;
    while (vout > pump_vctrl_v[i + 1])
      i = i + 1;
    share = (vout - pump_vctrl_v[i]) / (pump_vctrl_v[i + 1] - pump_vctrl_v[i]);
    low = side == 0 ? pump_up_a[i] : pump_down_a[i];
    high = side == 0 ? pump_up_a[i + 1] : pump_down_a[i + 1];
    return low + share * (high - low);
  endfunction

  // measured charge of a pulse pair at one level, against up's width less dn's; beyond the measured
  // widths the longer pulse's current carries the rest
  function automatic real level_charge(int level, real width);
    int i;
    int last;
    real share;
    last = charge_points[level] - 1;
    if (width <= charge_width_s[level][0])
      return charge_c[level][0] - pump_table(1, charge_vctrl_v[level]) * (charge_width_s[level][0] - width);
    if (width >= charge_width_s[level][last])
      return charge_c[level][last] + pump_table(0, charge_vctrl_v[level]) * (width - charge_width_s[level][last]);
    i = 0;
    while (width > charge_width_s[level][i + 1])
      i = i + 1;
    share = (width - charge_width_s[level][i]) / (charge_width_s[level][i + 1] - charge_width_s[level][i]);
    return charge_c[level][i] + share * (charge_c[level][i + 1] - charge_c[level][i]);
  endfunction

  // the same between levels, linear in vout and held beyond the outer levels
  function automatic real pair_charge(real width, real vout);
    int j;
    real share;
    if (vout <= charge_vctrl_v[0])
      return level_charge(0, width);
    if (vout >= charge_vctrl_v[charge_levels - 1])
      return level_charge(charge_levels - 1, width);
    j = 0;
    while (vout > charge_vctrl_v[j + 1])
      j = j + 1;
    share = (vout - charge_vctrl_v[j]) / (charge_vctrl_v[j + 1] - charge_vctrl_v[j]);
    return level_charge(j, width) + share * (level_charge(j + 1, width) - level_charge(j, width));
  endfunction

endpackage
