# DFFRX1 widths whose knob output_n names a key without a list
length = 0.15

[widths]
MN_CLKN = 0.42
MP_CLKN = 0.64
MN_CLKP = 0.42
MP_CLKP = 0.64
MN_TG1 = 0.42
MP_TG1 = 0.42
MN_M1A = 0.42
MN_M1B = 0.42
MP_M1A = 0.42
MP_M1B = 0.42
MN_MF = 0.36
MP_MF = 0.42
MN_TG2 = 0.36
MP_TG2 = 0.42
MN_TG3 = 0.42
MP_TG3 = 0.42
MN_S = 0.36
MP_S = 0.42
MN_SFA = 0.36
MN_SFB = 0.36
MP_SFA = 0.42
MP_SFB = 0.42
MN_TG4 = 0.36
MP_TG4 = 0.42
MN_Q = 0.52
MP_Q = 0.84

# Knobs for the tuner: each moves the widths listed with it together
[tune]
clock_n = ["MN_CLKN", "MN_CLKP"]
clock_p = ["MP_CLKN", "MP_CLKP"]
slave_gate_n = ["MN_TG3"]
slave_gate_p = ["MP_TG3"]
slave_inverter = ["MN_S", "MP_S"]
output_n = "MN_Q"
output_p = ["MP_Q"]
