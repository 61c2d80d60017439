length = 0.18

[widths]
MN = 0.52
MP = 0.84
