length = 0.15

[widths]
MN = 0.52
MP = 0.415
