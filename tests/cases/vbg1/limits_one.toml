# One corner and the VBG1 row, in the shape of the reference pair limits

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "vbg1_flat"
figure = "tcsweep.vbg1_tc_ppm"
max = 30
unit = "ppm/°C"
