length = 0.15

[widths]
MN = 0.523
MP = 0.84
