length = 0.15

[widths]
MN = 1.275
MP = 0.84
