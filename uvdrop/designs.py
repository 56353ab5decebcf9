# the constraints under which the timed-path and SDF checks time their gate-level designs
INPUT_SLEW_PS = 20.0
OUTPUT_LOAD_FF = 2.0
