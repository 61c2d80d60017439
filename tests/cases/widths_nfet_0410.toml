length = 0.15

[widths]
MN = 0.41
MP = 0.84
