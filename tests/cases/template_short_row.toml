# eftune 12-track template, lengths in um

name = "eftune12t"
grid = 0.005

[tracks]
count = 11
pitch = 0.34
first = 0.17

[site]
name = "eftune12t"
width = 0.46
height = 4.08
symmetry = "Y"

[rails]
layer = "met1"
width = 0.48
li1_width = 0.17
mcon_first = 0.23
mcon_pitch = 0.46

[vertical_tracks]
li1_first = 0.23
li1_pitch = 0.46
met1_first = 0.17
met1_pitch = 0.34

[pins]
layer = "li1"
row = 5

# Every implant and the hvtp stop 0.19 short of the row edges, so that cells placed
# corner to corner in flipped rows never touch at a single point.
[wells]
nwell_bottom = 2.10
nwell_overhang = 0.19
implant_split = 2.10
implant_edge_margin = 0.19
hvtp_bottom = 2.10
tap_psdm_top = 1.00
tap_nsdm_bottom = 3.08

[devices]
nfet = "nfet_01v8"
nfet_narrow = "special_nfet_01v8"
nfet_narrow_below = 0.42
nfet_refused_width = 0.415
pfet = "pfet_01v8_hvt"
length = 0.15
nfet_min_width = 0.36
pfet_min_width = 0.42
nfet_bottom = 0.32
nfet_top = 1.59
pfet_bottom = 2.28
pfet_top = 3.71
side_margin = 0.15
