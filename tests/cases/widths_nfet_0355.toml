length = 0.15

[widths]
MN = 0.355
MP = 0.84
