* TAP: ties the nwell to VPWR and the substrate to VGND
.subckt TAP VGND VPWR
.ends TAP
