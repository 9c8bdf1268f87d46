// The model's BRIM_PARAMS in the builds that read their parameter set at run time
import runtime_params::*;
