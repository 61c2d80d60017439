length = 0.15

[widths]
MNA = 0.52
MNB = 0.52
MPA = 0.84
MPB = 0.84
