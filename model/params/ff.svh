// Hand-entered for corner ff from the first-cut runs (README results; doc/notes cpump-matching, selpd-bound-sign, selpd-lock-window); make fit replaces it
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

localparam string CORNER_NAME = "ff";
localparam int    LINE_POINTS = 4;
`BRIM_TABLE       LINE_VCTRL_V [LINE_POINTS] = '{0.2000, 0.3000, 0.4000, 0.5000};
`BRIM_TABLE       LINE_FREQ_GHZ [16][LINE_POINTS] = '{
  '{2.3300, 2.6707, 3.0041, 3.3305},
  '{2.7380, 3.0700, 3.3949, 3.7130},
  '{3.1355, 3.4591, 3.7759, 4.0861},
  '{3.5230, 3.8384, 4.1474, 4.4500},
  '{3.9007, 4.2084, 4.5098, 4.8051},
  '{4.2692, 4.5694, 4.8635, 5.1517},
  '{4.6287, 4.9216, 5.2087, 5.4901},
  '{4.9795, 5.2654, 5.5457, 5.8206},
  '{5.3219, 5.6011, 5.8749, 6.1434},
  '{5.6563, 5.9290, 6.1965, 6.4589},
  '{5.9829, 6.2494, 6.5108, 6.7672},
  '{6.3021, 6.5625, 6.8179, 7.0687},
  '{6.6139, 6.8685, 7.1183, 7.3635},
  '{6.9188, 7.1677, 7.4120, 7.6518},
  '{7.2169, 7.4603, 7.6993, 7.9339},
  '{7.5084, 7.7465, 7.9803, 8.2100}
};
localparam real   BIAS_TAU_NS = 1.0000;
localparam real   REF_DELAY_PS = 12.0000;
localparam real   REFCLK_DELAY_PS = 12.0000;
localparam real   MUX_SKEW_PS = 0.5000;
`BRIM_TABLE       PUMP_UA_PER_GHZ [4] = '{9.1500, 12.2000, 15.2500, 18.3000};
localparam real   PUMP_MISMATCH = 0.0060;
localparam real   PUMP_LEAK_NA = 0.0000;
localparam real   C1_PF = 0.9600;
localparam real   VCTRL_MIN_V = 0.1500;
localparam real   VCTRL_MAX_V = 0.5500;
localparam real   PRESET_V = 0.3500;
localparam real   PRESET_TAU_NS = 2.0000;
localparam real   DET_OFFSET_PS = 0.8000;
localparam real   DET_WINDOW_PS = 17.0000;
localparam real   DET_RESET_PS = 30.0000;
localparam real   DET_BOUND_PERIODS = 0.1680;
localparam real   DET_GAIN = 1.0000;
localparam real   DET_GAIN_SPAN_PS = 10.0000;
localparam real   DET_JITTER_PS = 2.3000;
localparam real   DIV_DELAY_PS = 50.0000;
localparam real   SEL_LEAD_PERIODS = 0.1220;
localparam real   SEL_LAG_PERIODS = 0.3890;
localparam real   PULSE_MIN_PERIODS = 0.2000;
