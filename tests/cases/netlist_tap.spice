* TAP as drawn, with neither device nor capacitor
.subckt TAP VGND VPWR
.ends TAP
