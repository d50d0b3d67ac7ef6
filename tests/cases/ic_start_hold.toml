# Found by bisecting op_tmrdff_1 at typ_1p20V_25C from the .ic start (half = None) and from the clocked history: hold of a falling D at D 0.01 ns and CLK 0.25 ns passes from -5 ps from the .ic start and from +1 ps (the scan's value) from the clocked history; the offset is where both starts judge furthest from their limit of CLK to Q
constraint = "hold_rising"
edge = "fall"
data_transition = 0.01
clock_transition = 0.25
offset = -0.002
