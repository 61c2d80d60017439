length = 0.15

[widths]
MN = 0.36
MP = 0.84
