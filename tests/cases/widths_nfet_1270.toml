length = 0.15

[widths]
MN = 1.27
MP = 0.84
