# CD is one cmim 20.0025 um wide, off the 5 nm grid.

[band]
cell = "npath_gm"
flo_min = "0.7 GHz"
flo_max = "1.5 GHz"
flo_points = ["0.7 GHz", "1.1 GHz", "1.5 GHz"]
blocker_offset = "80 MHz"
load_cap = "50 fF"

# Design margins on top of the limits in signoff/npath_gm.limits.toml, for
# the sizing flow. The build reads neither limits nor margins.
[margins]
gain = "2 dB"
sel = "2 dB"
idd = "30 %"
area = "10 %"

[bench]
settle = "2 tau"
window = "400 ns"
lookback = "0.5 tau"
tone_offsets = ["-5 MHz", "2.5 MHz", "7.5 MHz"]

# gm core
[override.M1]
kind = "nmos"
w = "360 um"
l = "0.13 um"
fingers = 20

[override.M3]
kind = "nmos"
w = "120 um"
l = "0.13 um"
fingers = 6

[override.M5]
kind = "pmos"
w = "80 um"
l = "0.2 um"
fingers = 4

[override.RD]
kind = "rppd"
w = "2 um"
l = "11.3 um"

[override.CIN]
kind = "cmim"
w = "45 um"
l = "45 um"

[override.RG]
kind = "rhigh"
w = "0.5 um"
l = "8 um"

[override.CP]
kind = "cmim"
w = "36 um"
l = "36 um"

[override.RBP]
kind = "rhigh"
w = "0.5 um"
l = "2 um"

# N-path banks
[override.CC]
kind = "cmim"
w = "72 um"
l = "72 um"

[override.RX]
kind = "rhigh"
w = "0.5 um"
l = "8 um"

[override.SW]
kind = "nmos"
w = "16 um"
l = "0.13 um"
fingers = 2

[override.CF]
kind = "cmim"
w = "72 um"
l = "72 um"

[override.CG]
kind = "cmim"
w = "20 um"
l = "20 um"

# constant-gm reference and start-up
[override.MB1]
kind = "nmos"
w = "4 um"
l = "0.5 um"
fingers = 1

[override.MB2]
kind = "nmos"
w = "16 um"
l = "0.5 um"
fingers = 4

[override.RB]
kind = "rppd"
w = "1 um"
l = "3.5 um"

[override.RBS]
kind = "rsil"
w = "0.5 um"
l = "70 um"

[override.MB3]
kind = "pmos"
w = "64 um"
l = "0.5 um"
fingers = 4

[override.MB5]
kind = "pmos"
w = "96 um"
l = "0.5 um"
fingers = 6

[override.MS1]
kind = "nmos"
w = "1 um"
l = "0.13 um"
fingers = 1

[override.MS2]
kind = "pmos"
w = "0.3 um"
l = "10 um"
fingers = 1

[override.MS3]
kind = "nmos"
w = "4 um"
l = "0.13 um"
fingers = 1

# input and cascode bias
[override.MR1]
kind = "nmos"
w = "18 um"
l = "0.13 um"
fingers = 1

[override.MB6]
kind = "pmos"
w = "128 um"
l = "0.5 um"
fingers = 8

[override.MC]
kind = "nmos"
w = "20 um"
l = "0.13 um"
fingers = 1

[override.RC]
kind = "rppd"
w = "0.5 um"
l = "4.4 um"

[override.CD]
kind = "cmim"
w = "20.0025 um"
l = "20 um"

# output common mode
[override.RS]
kind = "rhigh"
w = "0.5 um"
l = "11 um"

[override.RV1]
kind = "rhigh"
w = "0.5 um"
l = "11.5 um"

[override.RV2]
kind = "rhigh"
w = "0.5 um"
l = "22 um"

[override.MA1]
kind = "nmos"
w = "20 um"
l = "0.5 um"
fingers = 4

[override.MAT]
kind = "nmos"
w = "2 um"
l = "0.5 um"
fingers = 1

[override.MA4]
kind = "pmos"
w = "16 um"
l = "0.5 um"
fingers = 2

[override.RAS]
kind = "rhigh"
w = "0.5 um"
l = "4 um"

[override.MA3]
kind = "pmos"
w = "0.72 um"
l = "0.2 um"
fingers = 1
