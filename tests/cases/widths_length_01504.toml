length = 0.1504

[widths]
MN = 0.52
MP = 0.84
