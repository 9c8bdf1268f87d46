// A parameter set cut down to a few lines, with one value given as an expression
localparam string CORNER_NAME = "tt";
localparam int    LINE_POINTS = 4;
`BRIM_TABLE       LINE_VCTRL_V [LINE_POINTS] = '{0.2000, 0.3000, 0.4000, 0.5000};
localparam real   PRESET_V = 0.345127;
localparam real   DET_GAIN = 2.0 * 0.591575;
