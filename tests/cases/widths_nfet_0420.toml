length = 0.15

[widths]
MN = 0.42
MP = 0.84
