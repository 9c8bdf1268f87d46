// Parameter set read at run time from the file named by +brim_params, so that one Verilator build
// serves every set. The bench writes the file from the set's .svh, one "NAME value..." line each.
// The table sizes are fixed here, and a file that gives other sizes, a name twice, an unknown
// name or too few values stops the run.
package runtime_params;

localparam int LINE_POINTS = 4;
localparam int DET_POINTS = 9;
localparam int PARAMS_COUNT = 28;

string CORNER_NAME;
real   LINE_VCTRL_V [LINE_POINTS];
real   LINE_FREQ_GHZ [16][LINE_POINTS];
real   BIAS_TAU_NS;
real   REF_DELAY_PS;
real   REFCLK_DELAY_PS;
real   MUX_SKEW_PS;
real   PUMP_UA_PER_GHZ [4];
real   PUMP_LEAK_NA;
real   C1_PF;
real   VCTRL_MIN_V;
real   VCTRL_MAX_V;
real   PRESET_V;
real   PRESET_TAU_NS;
real   DET_ERROR_PS [DET_POINTS];
real   DET_WIDTH_PS [DET_POINTS];
real   DET_OFFSET_PS;
real   DET_WINDOW_PS;
real   DET_RESET_PS;
real   DET_BOUND_PERIODS;
real   DET_GAIN;
real   DET_JITTER_PS;
real   DIV_DELAY_PS;
real   SEL_LEAD_PERIODS;
real   SEL_LAG_PERIODS;
real   PULSE_MIN_PERIODS;

function automatic real params_number(input int file, input string name);
  real value;
  if ($fscanf(file, "%f", value) != 1) $fatal(1, "brim_params: too few values for %s", name);
  return value;
endfunction

function automatic void params_size(input int file, input string name, input int size);
  real value;
  value = params_number(file, name);
  if (value != real'(size)) $fatal(1, "brim_params: %s is %g, this build has %0d", name, value, size);
endfunction

function automatic int params_load();
  string path;
  string name;
  int    file;
  bit    seen [string];
  if (!$value$plusargs("brim_params=%s", path)) $fatal(1, "brim_params: no +brim_params file");
  file = $fopen(path, "r");
  if (file == 0) $fatal(1, "brim_params: cannot open %s", path);
  while ($fscanf(file, "%s", name) == 1) begin
    if (seen.exists(name)) $fatal(1, "brim_params: %s given twice", name);
    seen[name] = 1'b1;
    case (name)
      "CORNER_NAME":       if ($fscanf(file, "%s", CORNER_NAME) != 1) $fatal(1, "brim_params: no CORNER_NAME");
      "LINE_POINTS":       params_size(file, name, LINE_POINTS);
      "DET_POINTS":        params_size(file, name, DET_POINTS);
      "LINE_VCTRL_V":      for (int k = 0; k < LINE_POINTS; k++) LINE_VCTRL_V[k] = params_number(file, name);
      "LINE_FREQ_GHZ":
        for (int row = 0; row < 16; row++)
          for (int k = 0; k < LINE_POINTS; k++) LINE_FREQ_GHZ[row][k] = params_number(file, name);
      "BIAS_TAU_NS":       BIAS_TAU_NS = params_number(file, name);
      "REF_DELAY_PS":      REF_DELAY_PS = params_number(file, name);
      "REFCLK_DELAY_PS":   REFCLK_DELAY_PS = params_number(file, name);
      "MUX_SKEW_PS":       MUX_SKEW_PS = params_number(file, name);
      "PUMP_UA_PER_GHZ":   for (int k = 0; k < 4; k++) PUMP_UA_PER_GHZ[k] = params_number(file, name);
      "PUMP_LEAK_NA":      PUMP_LEAK_NA = params_number(file, name);
      "C1_PF":             C1_PF = params_number(file, name);
      "VCTRL_MIN_V":       VCTRL_MIN_V = params_number(file, name);
      "VCTRL_MAX_V":       VCTRL_MAX_V = params_number(file, name);
      "PRESET_V":          PRESET_V = params_number(file, name);
      "PRESET_TAU_NS":     PRESET_TAU_NS = params_number(file, name);
      "DET_ERROR_PS":      for (int k = 0; k < DET_POINTS; k++) DET_ERROR_PS[k] = params_number(file, name);
      "DET_WIDTH_PS":      for (int k = 0; k < DET_POINTS; k++) DET_WIDTH_PS[k] = params_number(file, name);
      "DET_OFFSET_PS":     DET_OFFSET_PS = params_number(file, name);
      "DET_WINDOW_PS":     DET_WINDOW_PS = params_number(file, name);
      "DET_RESET_PS":      DET_RESET_PS = params_number(file, name);
      "DET_BOUND_PERIODS": DET_BOUND_PERIODS = params_number(file, name);
      "DET_GAIN":          DET_GAIN = params_number(file, name);
      "DET_JITTER_PS":     DET_JITTER_PS = params_number(file, name);
      "DIV_DELAY_PS":      DIV_DELAY_PS = params_number(file, name);
      "SEL_LEAD_PERIODS":  SEL_LEAD_PERIODS = params_number(file, name);
      "SEL_LAG_PERIODS":   SEL_LAG_PERIODS = params_number(file, name);
      "PULSE_MIN_PERIODS": PULSE_MIN_PERIODS = params_number(file, name);
      default:             $fatal(1, "brim_params: unknown parameter %s", name);
    endcase
  end
  $fclose(file);
  if (seen.num() != PARAMS_COUNT)
    $fatal(1, "brim_params: %0d parameters in %s, %0d expected", seen.num(), path, PARAMS_COUNT);
  return seen.num();
endfunction

// A variable's initialiser runs before every initial and always process, so the model's own
// initial blocks already see the loaded values.
int params_loaded = params_load();

endpackage
