// Hand-entered for corner ss from the first-cut runs (README results; doc/notes cpump-matching, selpd-bound-sign, selpd-lock-window); make fit replaces it
// The band tables follow a starved-ring curve through the tuning bench's band 0 and band 15 ends
// (and band 5 at 0.318 V for 4.0 GHz at tt); the pump gives a loop gain of 0.10 at tt, 4.0 GHz, trim 1.
`ifndef BRIM_TABLE
`ifdef __ICARUS__
// Icarus has no unpacked array parameters, so it gets the tables as initialised variables
`define BRIM_TABLE real
`else
`define BRIM_TABLE localparam real
`endif
`endif

localparam string CORNER_NAME = "ss";
localparam int    LINE_POINTS = 4;
`BRIM_TABLE       LINE_VCTRL_V [LINE_POINTS] = '{0.2000, 0.3000, 0.4000, 0.5000};
`BRIM_TABLE       LINE_FREQ_GHZ [16][LINE_POINTS] = '{
  '{1.9100, 2.1323, 2.3501, 2.5636},
  '{2.1762, 2.3931, 2.6057, 2.8142},
  '{2.4360, 2.6478, 2.8554, 3.0590},
  '{2.6896, 2.8964, 3.0992, 3.2981},
  '{2.9373, 3.1393, 3.3374, 3.5318},
  '{3.1792, 3.3766, 3.5702, 3.7602},
  '{3.4156, 3.6085, 3.7978, 3.9836},
  '{3.6467, 3.8352, 4.0203, 4.2020},
  '{3.8725, 4.0569, 4.2379, 4.4156},
  '{4.0934, 4.2737, 4.4508, 4.6247},
  '{4.3094, 4.4858, 4.6591, 4.8292},
  '{4.5207, 4.6933, 4.8629, 5.0295},
  '{4.7275, 4.8965, 5.0625, 5.2256},
  '{4.9299, 5.0953, 5.2579, 5.4176},
  '{5.1281, 5.2900, 5.4492, 5.6057},
  '{5.3221, 5.4807, 5.6367, 5.7900}
};
localparam real   BIAS_TAU_NS = 1.0000;
localparam real   REF_DELAY_PS = 12.0000;
localparam real   REFCLK_DELAY_PS = 12.0000;
localparam real   MUX_SKEW_PS = 0.5000;
`BRIM_TABLE       PUMP_UA_PER_GHZ [4] = '{9.1500, 12.2000, 15.2500, 18.3000};
localparam real   PUMP_MISMATCH = 0.0020;
localparam real   PUMP_LEAK_NA = 0.2000;
localparam real   C1_PF = 1.4400;
localparam real   VCTRL_MIN_V = 0.1500;
localparam real   VCTRL_MAX_V = 0.5500;
localparam real   PRESET_V = 0.3440;
localparam real   PRESET_TAU_NS = 2.0000;
localparam real   DET_OFFSET_PS = 0.6000;
localparam real   DET_WINDOW_PS = 19.0000;
localparam real   DET_RESET_PS = 55.0000;
localparam real   DET_BOUND_PERIODS = 0.3360;
localparam real   DET_GAIN = 1.0000;
localparam real   DET_GAIN_SPAN_PS = 10.0000;
localparam real   DET_JITTER_PS = 2.3000;
localparam real   DIV_DELAY_PS = 50.0000;
localparam real   SEL_LEAD_PERIODS = 0.1220;
localparam real   SEL_LAG_PERIODS = 0.3890;
localparam real   PULSE_MIN_PERIODS = 0.2000;
