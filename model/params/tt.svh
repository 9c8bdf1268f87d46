// Hand-entered for corner tt from the first-cut runs (README results; doc/notes cpump-matching, selpd-bound-sign, selpd-lock-window); make fit replaces it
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

localparam string CORNER_NAME = "tt";
localparam int    LINE_POINTS = 4;
`BRIM_TABLE       LINE_VCTRL_V [LINE_POINTS] = '{0.2000, 0.3000, 0.4000, 0.5000};
`BRIM_TABLE       LINE_FREQ_GHZ [16][LINE_POINTS] = '{
  '{2.0900, 2.3735, 2.6510, 2.9227},
  '{2.4295, 2.7058, 2.9764, 3.2415},
  '{2.7604, 3.0299, 3.2938, 3.5524},
  '{3.0831, 3.3460, 3.6035, 3.8559},
  '{3.3979, 3.6544, 3.9058, 4.1522},
  '{3.7051, 3.9555, 4.2009, 4.4415},
  '{4.0049, 4.2494, 4.4891, 4.7241},
  '{4.2977, 4.5364, 4.7705, 5.0002},
  '{4.5836, 4.8168, 5.0456, 5.2700},
  '{4.8629, 5.0908, 5.3144, 5.5338},
  '{5.1359, 5.3586, 5.5772, 5.7917},
  '{5.4026, 5.6204, 5.8342, 6.0440},
  '{5.6635, 5.8764, 6.0855, 6.2908},
  '{5.9185, 6.1268, 6.3314, 6.5323},
  '{6.1681, 6.3718, 6.5720, 6.7686},
  '{6.4122, 6.6116, 6.8075, 7.0000}
};
localparam real   BIAS_TAU_NS = 1.0000;
localparam real   REF_DELAY_PS = 12.0000;
localparam real   REFCLK_DELAY_PS = 12.0000;
localparam real   MUX_SKEW_PS = 0.5000;
`BRIM_TABLE       PUMP_UA_PER_GHZ [4] = '{9.1500, 12.2000, 15.2500, 18.3000};
localparam real   PUMP_MISMATCH = 0.0030;
localparam real   PUMP_LEAK_NA = 0.0000;
localparam real   C1_PF = 1.2000;
localparam real   VCTRL_MIN_V = 0.1500;
localparam real   VCTRL_MAX_V = 0.5500;
localparam real   PRESET_V = 0.3500;
localparam real   PRESET_TAU_NS = 2.0000;
localparam real   DET_OFFSET_PS = 1.3000;
localparam real   DET_WINDOW_PS = 17.0000;
localparam real   DET_RESET_PS = 40.0000;
localparam real   DET_BOUND_PERIODS = 0.2240;
localparam real   DET_GAIN = 1.0000;
localparam real   DET_GAIN_SPAN_PS = 10.0000;
localparam real   DET_JITTER_PS = 2.3000;
localparam real   DIV_DELAY_PS = 50.0000;
localparam real   SEL_LEAD_PERIODS = 0.1220;
localparam real   SEL_LAG_PERIODS = 0.3890;
localparam real   PULSE_MIN_PERIODS = 0.2000;
