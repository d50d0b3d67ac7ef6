# Scan of the typical corner with a value whose closing quote is missing
cell = "op_tmrdff_1"
digest = "0000000000000000000000000000000000000000000000000000000000000001"

[[point]]
corner = "typ_1p20V_25C"
constraint = "setup_rising"
edge = "rise"
data_transition = 0.01
clock_transition = 0.01
value = 0.0003

[[point]]
corner = "typ_1p20V_25C"
constraint = "setup_rising"
edge = "rise"
data_transition = 0.01
clock_transition = 1
value = 0.0201

[[point]]
corner = "typ_1p20V_25C"
constraint = "setup_rising"
edge = "rise"
data_transition = 1
clock_transition = 0.01
value = 0.0102

[[point]]
corner = "typ_1p20V_25C"
constraint = "setup_rising"
edge = "rise"
data_transition = 1
clock_transition = 1
value = 0.03

[[point]]
corner = "typ_1p20V_25C"
constraint = "setup_rising"
edge = "fall
data_transition = 0.01
clock_transition = 0.01
value = 0.0003

[[point]]
corner = "typ_1p20V_25C"
constraint = "setup_rising"
edge = "fall"
data_transition = 0.01
clock_transition = 1
value = 0.0201

[[point]]
corner = "typ_1p20V_25C"
constraint = "setup_rising"
edge = "fall"
data_transition = 1
clock_transition = 0.01
value = 0.0102

[[point]]
corner = "typ_1p20V_25C"
constraint = "setup_rising"
edge = "fall"
data_transition = 1
clock_transition = 1
value = 0.03

[[point]]
corner = "typ_1p20V_25C"
constraint = "hold_rising"
edge = "rise"
data_transition = 0.01
clock_transition = 0.01
value = 0.0003

[[point]]
corner = "typ_1p20V_25C"
constraint = "hold_rising"
edge = "rise"
data_transition = 0.01
clock_transition = 1
value = 0.0201

[[point]]
corner = "typ_1p20V_25C"
constraint = "hold_rising"
edge = "rise"
data_transition = 1
clock_transition = 0.01
value = 0.0102

[[point]]
corner = "typ_1p20V_25C"
constraint = "hold_rising"
edge = "rise"
data_transition = 1
clock_transition = 1
value = 0.03

[[point]]
corner = "typ_1p20V_25C"
constraint = "hold_rising"
edge = "fall"
data_transition = 0.01
clock_transition = 0.01
value = 0.0003

[[point]]
corner = "typ_1p20V_25C"
constraint = "hold_rising"
edge = "fall"
data_transition = 0.01
clock_transition = 1
value = 0.0201

[[point]]
corner = "typ_1p20V_25C"
constraint = "hold_rising"
edge = "fall"
data_transition = 1
clock_transition = 0.01
value = 0.0102

[[point]]
corner = "typ_1p20V_25C"
constraint = "hold_rising"
edge = "fall"
data_transition = 1
clock_transition = 1
value = 0.03

[[point]]
corner = "typ_1p20V_25C"
constraint = "min_pulse_width"
edge = "high"
clock_transition = 0.01
value = 0.3

[[point]]
corner = "typ_1p20V_25C"
constraint = "min_pulse_width"
edge = "high"
clock_transition = 1
value = 0.3

[[point]]
corner = "typ_1p20V_25C"
constraint = "min_pulse_width"
edge = "low"
clock_transition = 0.01
value = 0.3

[[point]]
corner = "typ_1p20V_25C"
constraint = "min_pulse_width"
edge = "low"
clock_transition = 1
value = 0.3
