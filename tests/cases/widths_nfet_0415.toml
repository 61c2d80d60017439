length = 0.15

[widths]
MN = 0.415
MP = 0.84
