length = 0.15

[widths]
MN = 0.52
